# sram8t_predecode_2x4, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_2x4
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_2x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.78 BY 14.68 ;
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
        RECT 10.35 11.855 11.78 12.055 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.35 9.965 11.78 10.165 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.35 4.515 11.78 4.715 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.35 2.625 11.78 2.825 ;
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
        RECT 0 0 11.78 14.68 ;
      LAYER Metal2 ;
        RECT 0 0 11.78 2.415 ;
        RECT 0 2.415 10.35 12.265 ;
        RECT 10.35 3.035 11.78 4.305 ;
        RECT 10.35 4.925 11.78 9.755 ;
        RECT 10.35 10.375 11.78 11.645 ;
        RECT 0 12.265 11.78 14.68 ;
      LAYER Metal3 ;
        RECT 0 0 0.095 11.365 ;
        RECT 0.095 0 0.505 3.315 ;
        RECT 1.125 0 2.59 14.68 ;
        RECT 3.21 0 3.59 14.68 ;
        RECT 4.21 0 7.04 14.68 ;
        RECT 7.66 0 11.78 2.415 ;
        RECT 7.66 2.415 10.14 12.265 ;
        RECT 10.14 3.035 11.78 4.305 ;
        RECT 10.14 4.925 11.78 9.755 ;
        RECT 10.14 10.375 11.78 11.645 ;
        RECT 0 11.365 0.505 14.68 ;
        RECT 7.66 12.265 11.78 14.68 ;
        RECT 11.275 2.415 11.475 3.035 ;
        RECT 10.865 4.305 11.065 4.925 ;
        RECT 11.275 4.305 11.475 4.925 ;
        RECT 10.865 9.755 11.065 10.375 ;
        RECT 11.275 9.755 11.475 10.375 ;
        RECT 11.275 11.645 11.475 12.265 ;
  END
END sram8t_predecode_2x4

END LIBRARY
