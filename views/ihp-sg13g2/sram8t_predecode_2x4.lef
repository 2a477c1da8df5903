# sram8t_predecode_2x4, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_2x4
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_2x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.27 BY 14.68 ;
  SYMMETRY X Y ;
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 0.105 4 14.575 ;
    END
  END A[1]
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 0.105 3 14.575 ;
    END
  END A[0]
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.25 0.105 7.45 14.575 ;
    END
  END EN
  PIN P[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.84 11.855 11.27 12.055 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.84 9.965 11.27 10.165 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.84 4.515 11.27 4.715 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.84 2.625 11.27 2.825 ;
    END
  END P[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.715 0.025 0.915 14.655 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.305 3.525 0.505 11.155 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 11.27 14.68 ;
      LAYER Metal2 ;
        RECT 0 0 11.27 2.415 ;
        RECT 0 2.415 9.84 12.265 ;
        RECT 9.84 3.035 11.27 4.305 ;
        RECT 9.84 4.925 11.27 9.755 ;
        RECT 9.84 10.375 11.27 11.645 ;
        RECT 0 12.265 11.27 14.68 ;
      LAYER Metal3 ;
        RECT 0 0 0.095 11.365 ;
        RECT 0.095 0 0.505 3.315 ;
        RECT 1.125 0 2.59 14.68 ;
        RECT 3.21 0 3.59 14.68 ;
        RECT 4.21 0 7.04 14.68 ;
        RECT 7.66 0 11.27 2.415 ;
        RECT 7.66 2.415 9.63 12.265 ;
        RECT 9.63 3.035 11.27 4.305 ;
        RECT 9.63 4.925 11.27 9.755 ;
        RECT 9.63 10.375 11.27 11.645 ;
        RECT 0 11.365 0.505 14.68 ;
        RECT 7.66 12.265 11.27 14.68 ;
        RECT 10.765 2.415 10.965 3.035 ;
        RECT 10.355 4.305 10.555 4.925 ;
        RECT 10.765 4.305 10.965 4.925 ;
        RECT 10.355 9.755 10.555 10.375 ;
        RECT 10.765 9.755 10.965 10.375 ;
        RECT 10.765 11.645 10.965 12.265 ;
  END
END sram8t_predecode_2x4

END LIBRARY
