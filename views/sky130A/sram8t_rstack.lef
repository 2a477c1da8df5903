# sram8t_rstack, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rstack
  CLASS CORE ;
  FOREIGN sram8t_rstack 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.39 BY 4.245 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.265 1.39 3.495 ;
    END
  END RWL
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.98 0 1.24 4.245 ;
    END
  END RBL
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.39 2.475 0.56 2.805 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.95 1.39 4.245 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.39 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.195 0.085 0.365 1.96 ;
        RECT 1.025 0.27 1.195 1.96 ;
        RECT 0.73 3.295 1.06 3.465 ;
      LAYER met1 ;
        RECT 0.95 0.435 1.27 0.725 ;
  END
END sram8t_rstack

END LIBRARY
