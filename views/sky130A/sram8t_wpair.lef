# sram8t_wpair, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_wpair
  CLASS CORE ;
  FOREIGN sram8t_wpair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.98 BY 4.245 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.895 1.98 3.125 ;
    END
  END WWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.58 0 0.84 4.245 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.14 0 1.4 4.245 ;
    END
  END WBLB
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.255 0.365 1.945 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.615 0.255 1.785 1.945 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.95 1.98 4.245 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.98 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.625 0.255 0.795 1.945 ;
        RECT 1.185 0.255 1.355 1.945 ;
        RECT 0.825 2.925 1.155 3.095 ;
      LAYER met1 ;
        RECT 0.55 0.435 0.87 0.725 ;
        RECT 1.11 0.435 1.43 0.725 ;
  END
END sram8t_wpair

END LIBRARY
