# sram8t_rstack, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rstack
  CLASS CORE ;
  FOREIGN sram8t_rstack 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.69 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.805 1.69 4.035 ;
    END
  END RWL
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.28 0 1.54 6.335 ;
    END
  END RBL
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 3.015 0.655 3.345 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 1.69 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.69 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.195 0.085 0.365 2.045 ;
        RECT 1.325 0.355 1.495 2.045 ;
        RECT 0.955 3.835 1.285 4.005 ;
      LAYER met1 ;
        RECT 1.25 0.435 1.57 0.725 ;
  END
END sram8t_rstack

END LIBRARY
