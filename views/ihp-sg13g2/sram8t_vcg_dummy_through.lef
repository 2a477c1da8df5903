# sram8t_vcg_dummy_through, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_dummy_through
  CLASS CORE ;
  FOREIGN sram8t_vcg_dummy_through 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.67 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.895 6.67 3.095 ;
    END
  END RWL
  PIN RGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.255 6.67 1.455 ;
    END
  END RGND
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.155 0 2.355 3.67 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.665 0 2.865 3.67 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.315 0 6.515 3.67 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 6.67 3.67 ;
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
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.55 ;
        RECT 4.455 0.09 4.665 0.55 ;
        RECT 5.765 0.135 5.925 0.705 ;
        RECT 0.95 0.27 1.665 0.43 ;
        RECT 1.665 0.27 1.825 1.07 ;
        RECT 2.175 0.27 2.335 0.65 ;
        RECT 2.685 0.27 2.845 0.65 ;
        RECT 3.195 0.27 4.07 0.43 ;
        RECT 5.195 0.29 5.355 1.21 ;
        RECT 6.335 0.29 6.495 0.65 ;
        RECT 0.95 0.43 1.11 1.62 ;
        RECT 3.195 0.43 3.355 1.07 ;
        RECT 3.91 0.43 4.07 2.03 ;
        RECT 2.15 0.65 2.36 0.94 ;
        RECT 2.66 0.65 2.87 0.94 ;
        RECT 6.31 0.65 6.52 0.94 ;
        RECT 2.175 0.94 2.335 1.07 ;
        RECT 2.685 0.94 2.845 1.07 ;
        RECT 5.17 1.21 5.38 1.5 ;
        RECT 0.925 1.62 1.135 1.91 ;
        RECT 4.25 1.62 4.46 1.91 ;
        RECT 0.585 1.67 0.745 2.03 ;
        RECT 5.48 1.89 5.64 2.03 ;
        RECT 0.95 1.91 1.11 2.76 ;
        RECT 4.275 1.91 4.435 2.27 ;
        RECT 0.56 2.03 0.77 2.32 ;
        RECT 3.885 2.03 4.095 2.32 ;
        RECT 5.455 2.03 5.665 2.32 ;
        RECT 3.91 2.32 4.07 2.76 ;
        RECT 5.48 2.32 5.64 2.46 ;
        RECT 2.405 2.44 2.615 2.73 ;
        RECT 0.355 2.5 0.565 3.58 ;
        RECT 4.455 2.5 4.665 3.58 ;
        RECT 2.225 2.505 2.405 2.665 ;
        RECT 2.615 2.505 2.795 2.665 ;
        RECT 6.025 2.85 6.235 3.14 ;
        RECT 5.845 2.915 6.025 3.075 ;
        RECT 6.235 2.915 6.415 3.075 ;
      LAYER Metal2 ;
        RECT 2.11 0.545 2.4 1.045 ;
        RECT 2.62 0.545 2.91 1.045 ;
        RECT 6.27 0.545 6.56 1.045 ;
        RECT 0.885 1.665 4.5 1.865 ;
        RECT 0.52 2.075 5.705 2.275 ;
        RECT 4.71 2.275 5 2.485 ;
        RECT 0.21 2.485 6.46 2.685 ;
      LAYER Metal3 ;
        RECT 4.755 0 4.955 2.525 ;
  END
END sram8t_vcg_dummy_through

END LIBRARY
