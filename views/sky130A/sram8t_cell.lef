# sram8t_cell, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_cell
  CLASS CORE ;
  FOREIGN sram8t_cell 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.53 BY 4.245 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.895 5.53 3.125 ;
    END
  END WWL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.265 5.53 3.495 ;
    END
  END RWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.66 0 1.92 4.245 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.22 0 2.48 4.245 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.12 0 5.38 4.245 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.95 5.53 4.245 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 5.53 0.295 ;
    END
  END VSS
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.61 2.155 3.87 2.385 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.27 2.525 4.76 2.755 ;
    END
  END QB
  OBS
      LAYER li1 ;
        RECT 0.24 0.085 0.41 0.99 ;
        RECT 3.73 0.085 3.9 0.99 ;
        RECT 4.335 0.085 4.505 1.96 ;
        RECT 0.67 0.255 1.445 0.425 ;
        RECT 1.705 0.255 1.875 1.945 ;
        RECT 2.265 0.255 2.435 1.945 ;
        RECT 2.695 0.255 3.47 0.425 ;
        RECT 5.165 0.27 5.335 1.96 ;
        RECT 0.67 0.425 0.84 3.99 ;
        RECT 1.275 0.425 1.445 1.945 ;
        RECT 2.695 0.425 2.865 1.945 ;
        RECT 3.3 0.425 3.47 3.99 ;
        RECT 0.33 2.185 0.5 2.725 ;
        RECT 3.64 2.185 3.81 2.725 ;
        RECT 4.53 2.475 4.7 2.805 ;
        RECT 1.905 2.925 2.235 3.095 ;
        RECT 0.24 2.98 0.41 4.16 ;
        RECT 3.73 2.98 3.9 4.16 ;
        RECT 4.87 3.295 5.2 3.465 ;
      LAYER met1 ;
        RECT 1.63 0.435 1.95 0.725 ;
        RECT 2.19 0.435 2.51 0.725 ;
        RECT 5.09 0.435 5.41 0.725 ;
  END
END sram8t_cell

END LIBRARY
