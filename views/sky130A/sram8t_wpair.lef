# sram8t_wpair, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_wpair
  CLASS CORE ;
  FOREIGN sram8t_wpair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.98 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.435 1.98 3.665 ;
    END
  END WWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.58 0 0.84 6.335 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.14 0 1.4 6.335 ;
    END
  END WBLB
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.37 0.365 2.4 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.615 0.37 1.785 2.4 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 1.98 6.335 ;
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
        RECT 0.625 0.37 0.795 2.4 ;
        RECT 1.185 0.37 1.355 2.4 ;
        RECT 0.825 3.465 1.155 3.635 ;
      LAYER met1 ;
        RECT 0.55 0.435 0.87 0.725 ;
        RECT 1.11 0.435 1.43 0.725 ;
  END
END sram8t_wpair

END LIBRARY
