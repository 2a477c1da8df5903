# sram8t_predecode_3x8, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_3x8
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_3x8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.2 BY 29.36 ;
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
        RECT 11.77 26.535 13.2 26.735 ;
    END
  END P[7]
  PIN P[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 24.645 13.2 24.845 ;
    END
  END P[6]
  PIN P[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 19.195 13.2 19.395 ;
    END
  END P[5]
  PIN P[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 16.485 13.2 16.685 ;
    END
  END P[4]
  PIN P[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 11.855 13.2 12.055 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 9.965 13.2 10.165 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 4.515 13.2 4.715 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.77 2.625 13.2 2.825 ;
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
        RECT 0 0 13.2 29.36 ;
      LAYER Metal2 ;
        RECT 0 0 13.2 2.415 ;
        RECT 0 2.415 11.77 26.945 ;
        RECT 11.77 3.035 13.2 4.305 ;
        RECT 11.77 4.925 13.2 9.755 ;
        RECT 11.77 10.375 13.2 11.645 ;
        RECT 11.77 12.265 13.2 16.275 ;
        RECT 11.77 16.895 13.2 18.985 ;
        RECT 11.77 19.605 13.2 24.435 ;
        RECT 11.77 25.055 13.2 26.325 ;
        RECT 0 26.945 13.2 29.36 ;
      LAYER Metal3 ;
        RECT 0 0 0.505 3.315 ;
        RECT 1.125 0 2.59 29.36 ;
        RECT 3.21 0 3.59 29.36 ;
        RECT 4.21 0 7.54 29.36 ;
        RECT 8.16 0 13.2 2.415 ;
        RECT 8.16 2.415 11.56 26.945 ;
        RECT 11.56 3.035 13.2 4.305 ;
        RECT 0 3.315 0.095 26.045 ;
        RECT 11.56 4.925 13.2 9.755 ;
        RECT 11.56 10.375 13.2 11.645 ;
        RECT 11.56 12.265 13.2 16.275 ;
        RECT 11.56 16.895 13.2 18.985 ;
        RECT 11.56 19.605 13.2 24.435 ;
        RECT 11.56 25.055 13.2 26.325 ;
        RECT 0 26.045 0.505 29.36 ;
        RECT 8.16 26.945 13.2 29.36 ;
        RECT 12.695 2.415 12.895 3.035 ;
        RECT 12.285 4.305 12.485 4.925 ;
        RECT 12.695 4.305 12.895 4.925 ;
        RECT 12.285 9.755 12.485 10.375 ;
        RECT 12.695 9.755 12.895 10.375 ;
        RECT 12.285 11.645 12.485 12.265 ;
        RECT 12.695 11.645 12.895 12.265 ;
        RECT 12.285 16.275 12.485 16.895 ;
        RECT 12.695 16.275 12.895 16.895 ;
        RECT 12.285 18.985 12.485 19.605 ;
        RECT 12.695 18.985 12.895 19.605 ;
        RECT 12.285 24.435 12.485 25.055 ;
        RECT 12.695 24.435 12.895 25.055 ;
        RECT 12.695 26.325 12.895 26.945 ;
  END
END sram8t_predecode_3x8

END LIBRARY
