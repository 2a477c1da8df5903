# sram8t_predecode_3x8, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_3x8
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_3x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.71 BY 29.36 ;
  SYMMETRY X Y ;
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.75 0.105 7.95 29.255 ;
    END
  END A[2]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 0.105 4 29.255 ;
    END
  END A[1]
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 0.105 3 29.255 ;
    END
  END A[0]
  PIN P[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 26.535 13.71 26.735 ;
    END
  END P[7]
  PIN P[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 24.645 13.71 24.845 ;
    END
  END P[6]
  PIN P[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 19.195 13.71 19.395 ;
    END
  END P[5]
  PIN P[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 16.485 13.71 16.685 ;
    END
  END P[4]
  PIN P[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 11.855 13.71 12.055 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 9.965 13.71 10.165 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 4.515 13.71 4.715 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.28 2.625 13.71 2.825 ;
    END
  END P[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.715 0.025 0.915 29.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.305 3.525 0.505 25.835 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 13.71 29.36 ;
      LAYER Metal2 ;
        RECT 0 0 13.71 2.415 ;
        RECT 0 2.415 12.28 26.945 ;
        RECT 12.28 3.035 13.71 4.305 ;
        RECT 12.28 4.925 13.71 9.755 ;
        RECT 12.28 10.375 13.71 11.645 ;
        RECT 12.28 12.265 13.71 16.275 ;
        RECT 12.28 16.895 13.71 18.985 ;
        RECT 12.28 19.605 13.71 24.435 ;
        RECT 12.28 25.055 13.71 26.325 ;
        RECT 0 26.945 13.71 29.36 ;
      LAYER Metal3 ;
        RECT 0 0 0.505 3.315 ;
        RECT 1.125 0 2.59 29.36 ;
        RECT 3.21 0 3.59 29.36 ;
        RECT 4.21 0 7.54 29.36 ;
        RECT 8.16 0 13.71 2.415 ;
        RECT 8.16 2.415 12.07 26.945 ;
        RECT 12.07 3.035 13.71 4.305 ;
        RECT 0 3.315 0.095 26.045 ;
        RECT 12.07 4.925 13.71 9.755 ;
        RECT 12.07 10.375 13.71 11.645 ;
        RECT 12.07 12.265 13.71 16.275 ;
        RECT 12.07 16.895 13.71 18.985 ;
        RECT 12.07 19.605 13.71 24.435 ;
        RECT 12.07 25.055 13.71 26.325 ;
        RECT 0 26.045 0.505 29.36 ;
        RECT 8.16 26.945 13.71 29.36 ;
        RECT 13.205 2.415 13.405 3.035 ;
        RECT 12.795 4.305 12.995 4.925 ;
        RECT 13.205 4.305 13.405 4.925 ;
        RECT 12.795 9.755 12.995 10.375 ;
        RECT 13.205 9.755 13.405 10.375 ;
        RECT 12.795 11.645 12.995 12.265 ;
        RECT 13.205 11.645 13.405 12.265 ;
        RECT 12.795 16.275 12.995 16.895 ;
        RECT 13.205 16.275 13.405 16.895 ;
        RECT 12.795 18.985 12.995 19.605 ;
        RECT 13.205 18.985 13.405 19.605 ;
        RECT 12.795 24.435 12.995 25.055 ;
        RECT 13.205 24.435 13.405 25.055 ;
        RECT 13.205 26.325 13.405 26.945 ;
  END
END sram8t_predecode_3x8

END LIBRARY
