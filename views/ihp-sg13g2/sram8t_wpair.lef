# sram8t_wpair, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_wpair
  CLASS CORE ;
  FOREIGN sram8t_wpair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.04 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.095 2.04 2.295 ;
    END
  END WWL
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.665 0 0.865 3.28 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.175 0 1.375 3.28 ;
    END
  END WBLB
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.27 0.335 1.07 ;
    END
  END Q
  PIN QB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.27 1.865 1.07 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 2.04 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 2.04 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.685 0.27 0.845 0.65 ;
        RECT 1.195 0.27 1.355 0.65 ;
        RECT 0.66 0.65 0.87 0.94 ;
        RECT 1.17 0.65 1.38 0.94 ;
        RECT 0.685 0.94 0.845 1.07 ;
        RECT 1.195 0.94 1.355 1.07 ;
        RECT 0.915 2.05 1.125 2.34 ;
        RECT 0.735 2.115 0.915 2.275 ;
        RECT 1.125 2.115 1.305 2.275 ;
      LAYER Metal2 ;
        RECT 0.62 0.545 0.91 1.045 ;
        RECT 1.13 0.545 1.42 1.045 ;
  END
END sram8t_wpair

END LIBRARY
