# sram8t_wpair, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_wpair
  CLASS CORE ;
  FOREIGN sram8t_wpair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.98 BY 3.46 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.425 1.98 2.655 ;
    END
  END WWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.58 0 0.84 3.46 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.14 0 1.4 3.46 ;
    END
  END WBLB
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.33 0.365 1.34 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.615 0.33 1.785 1.34 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.165 1.98 3.46 ;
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
        RECT 0.625 0.33 0.795 1.34 ;
        RECT 1.185 0.33 1.355 1.34 ;
        RECT 0.825 2.455 1.155 2.625 ;
      LAYER met1 ;
        RECT 0.55 0.435 0.87 0.725 ;
        RECT 1.11 0.435 1.43 0.725 ;
  END
END sram8t_wpair

END LIBRARY
