# sram8t_dummy, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_dummy
  CLASS CORE ;
  FOREIGN sram8t_dummy 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.07 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.355 0 2.555 3.28 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.865 0 3.065 3.28 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.715 0 6.915 3.28 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 7.07 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 7.07 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.585 0.09 0.795 0.57 ;
        RECT 4.625 0.09 4.835 0.57 ;
        RECT 5.57 0.09 5.78 0.55 ;
        RECT 6.165 0.135 6.325 0.705 ;
        RECT 1.12 0.27 1.865 0.43 ;
        RECT 1.865 0.27 2.025 1.07 ;
        RECT 2.375 0.27 2.535 0.65 ;
        RECT 2.885 0.27 3.045 0.65 ;
        RECT 3.395 0.27 4.3 0.43 ;
        RECT 6.735 0.29 6.895 0.65 ;
        RECT 1.12 0.43 1.28 1.23 ;
        RECT 3.395 0.43 3.555 1.07 ;
        RECT 4.14 0.43 4.3 1.64 ;
        RECT 2.35 0.65 2.56 0.94 ;
        RECT 2.86 0.65 3.07 0.94 ;
        RECT 6.71 0.65 6.92 0.94 ;
        RECT 2.375 0.94 2.535 1.07 ;
        RECT 2.885 0.94 3.045 1.07 ;
        RECT 1.095 1.23 1.305 1.52 ;
        RECT 4.48 1.23 4.69 1.52 ;
        RECT 0.755 1.28 0.915 1.64 ;
        RECT 5.88 1.5 6.04 1.64 ;
        RECT 1.12 1.52 1.28 2.11 ;
        RECT 4.505 1.52 4.665 1.88 ;
        RECT 0.73 1.64 0.94 1.93 ;
        RECT 4.115 1.64 4.325 1.93 ;
        RECT 5.855 1.64 6.065 1.93 ;
        RECT 4.14 1.93 4.3 2.11 ;
        RECT 5.88 1.93 6.04 2.07 ;
        RECT 2.605 2.05 2.815 2.34 ;
        RECT 0.355 2.11 0.565 3.19 ;
        RECT 1.12 2.11 1.31 2.37 ;
        RECT 4.11 2.11 4.3 2.37 ;
        RECT 4.855 2.11 5.065 3.19 ;
        RECT 2.425 2.115 2.605 2.275 ;
        RECT 2.815 2.115 2.995 2.275 ;
        RECT 6.425 2.46 6.635 2.75 ;
        RECT 6.245 2.525 6.425 2.685 ;
        RECT 6.635 2.525 6.815 2.685 ;
      LAYER Metal2 ;
        RECT 4.94 0.335 5.14 2.505 ;
        RECT 2.31 0.545 2.6 1.045 ;
        RECT 2.82 0.545 3.11 1.045 ;
        RECT 6.67 0.545 6.96 1.045 ;
        RECT 1.055 1.275 4.73 1.475 ;
        RECT 0.69 1.685 4.94 1.885 ;
        RECT 5.14 1.685 6.105 1.885 ;
        RECT 0.21 2.095 4.94 2.295 ;
        RECT 5.14 2.095 6.86 2.295 ;
        RECT 0.21 2.505 6.86 2.705 ;
  END
END sram8t_dummy

END LIBRARY
