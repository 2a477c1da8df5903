# sram8t_cell, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_cell
  CLASS CORE ;
  FOREIGN sram8t_cell 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.67 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.095 6.67 2.295 ;
    END
  END WWL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.505 6.67 2.705 ;
    END
  END RWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.155 0 2.355 3.28 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.665 0 2.865 3.28 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.315 0 6.515 3.28 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 6.67 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 6.67 0.335 ;
    END
  END VSS
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.885 1.275 4.5 1.475 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.52 1.685 5.705 1.885 ;
    END
  END QB
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.55 ;
        RECT 4.455 0.09 4.665 0.55 ;
        RECT 5.17 0.09 5.38 0.55 ;
        RECT 5.765 0.135 5.925 0.705 ;
        RECT 0.95 0.27 1.665 0.43 ;
        RECT 1.665 0.27 1.825 1.07 ;
        RECT 2.175 0.27 2.335 0.65 ;
        RECT 2.685 0.27 2.845 0.65 ;
        RECT 3.195 0.27 4.07 0.43 ;
        RECT 6.335 0.29 6.495 0.65 ;
        RECT 0.95 0.43 1.11 1.23 ;
        RECT 3.195 0.43 3.355 1.07 ;
        RECT 3.91 0.43 4.07 1.64 ;
        RECT 2.15 0.65 2.36 0.94 ;
        RECT 2.66 0.65 2.87 0.94 ;
        RECT 6.31 0.65 6.52 0.94 ;
        RECT 2.175 0.94 2.335 1.07 ;
        RECT 2.685 0.94 2.845 1.07 ;
        RECT 0.925 1.23 1.135 1.52 ;
        RECT 4.25 1.23 4.46 1.52 ;
        RECT 0.585 1.28 0.745 1.64 ;
        RECT 5.48 1.5 5.64 1.64 ;
        RECT 0.95 1.52 1.11 2.37 ;
        RECT 4.275 1.52 4.435 1.88 ;
        RECT 0.56 1.64 0.77 1.93 ;
        RECT 3.885 1.64 4.095 1.93 ;
        RECT 5.455 1.64 5.665 1.93 ;
        RECT 3.91 1.93 4.07 2.37 ;
        RECT 5.48 1.93 5.64 2.07 ;
        RECT 2.405 2.05 2.615 2.34 ;
        RECT 0.355 2.11 0.565 3.19 ;
        RECT 4.455 2.11 4.665 3.19 ;
        RECT 2.225 2.115 2.405 2.275 ;
        RECT 2.615 2.115 2.795 2.275 ;
        RECT 6.025 2.46 6.235 2.75 ;
        RECT 5.845 2.525 6.025 2.685 ;
        RECT 6.235 2.525 6.415 2.685 ;
      LAYER Metal2 ;
        RECT 2.11 0.545 2.4 1.045 ;
        RECT 2.62 0.545 2.91 1.045 ;
        RECT 6.27 0.545 6.56 1.045 ;
  END
END sram8t_cell

END LIBRARY
