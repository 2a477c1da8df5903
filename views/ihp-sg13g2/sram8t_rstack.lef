# sram8t_rstack, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rstack
  CLASS CORE ;
  FOREIGN sram8t_rstack 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.65 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.505 1.65 2.705 ;
    END
  END RWL
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.295 0 1.495 3.28 ;
    END
  END RBL
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 1.5 0.62 2.07 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 1.65 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 1.65 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.15 0.09 0.36 0.55 ;
        RECT 0.745 0.135 0.905 0.705 ;
        RECT 1.315 0.29 1.475 0.65 ;
        RECT 1.29 0.65 1.5 0.94 ;
        RECT 1.005 2.46 1.215 2.75 ;
        RECT 0.825 2.525 1.005 2.685 ;
        RECT 1.215 2.525 1.395 2.685 ;
      LAYER Metal2 ;
        RECT 1.25 0.545 1.54 1.045 ;
  END
END sram8t_rstack

END LIBRARY
