# sram8t_col16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_col16
  CLASS BLOCK ;
  FOREIGN sram8t_col16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 20.21 BY 82.735 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 70.815 11.83 71.045 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 64.795 11.83 65.025 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 62.325 11.83 62.555 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 56.305 11.83 56.535 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 53.835 11.83 54.065 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 47.815 11.83 48.045 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 45.345 11.83 45.575 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 39.325 11.83 39.555 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 36.855 11.83 37.085 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 30.835 11.83 31.065 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 28.365 11.83 28.595 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 22.345 11.83 22.575 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 19.875 11.83 20.105 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 13.855 11.83 14.085 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 11.385 11.83 11.615 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 5.365 11.83 5.595 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 71.185 11.83 71.415 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 64.425 11.83 64.655 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 62.695 11.83 62.925 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 55.935 11.83 56.165 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 54.205 11.83 54.435 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 47.445 11.83 47.675 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 45.715 11.83 45.945 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 38.955 11.83 39.185 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 37.225 11.83 37.455 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 30.465 11.83 30.695 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 28.735 11.83 28.965 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 21.975 11.83 22.205 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 20.245 11.83 20.475 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 13.485 11.83 13.715 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 11.755 11.83 11.985 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 4.995 11.83 5.225 ;
    END
  END RWL[0]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.96 4.105 8.22 8.63 ;
    END
  END WBL[0]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.52 4.105 8.78 8.63 ;
    END
  END WBLB[0]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.42 4.105 11.68 8.63 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.16 78.75 11.97 78.98 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 17.615 4.085 17.875 80.665 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 18.27 0.295 ;
        RECT 4.78 0.295 5.01 0.435 ;
        RECT 10.31 0.295 10.54 0.435 ;
        RECT 15.84 0.295 16.07 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 19.17 81.695 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 79.12 ;
        RECT -0.14 -1.04 18.27 -0.14 ;
        RECT 18.27 -1.04 19.17 81.695 ;
        RECT -0.14 0.435 6.16 79.12 ;
        RECT 6.16 0.435 11.97 4.855 ;
        RECT 11.97 0.435 18.27 81.695 ;
        RECT 6.16 5.735 11.97 11.245 ;
        RECT 6.16 12.125 11.97 13.345 ;
        RECT 6.16 14.225 11.97 19.735 ;
        RECT 6.16 20.615 11.97 21.835 ;
        RECT 6.16 22.715 11.97 28.225 ;
        RECT 6.16 29.105 11.97 30.325 ;
        RECT 6.16 31.205 11.97 36.715 ;
        RECT 6.16 37.595 11.97 38.815 ;
        RECT 6.16 39.695 11.97 45.205 ;
        RECT 6.16 46.085 11.97 47.305 ;
        RECT 6.16 48.185 11.97 53.695 ;
        RECT 6.16 54.575 11.97 55.795 ;
        RECT 6.16 56.675 11.97 62.185 ;
        RECT 6.16 63.065 11.97 64.285 ;
        RECT 6.16 65.165 11.97 70.675 ;
        RECT 6.16 71.555 11.97 78.61 ;
        RECT -1.04 79.12 11.97 81.695 ;
      LAYER met2 ;
        RECT -1.04 -1.04 -0.28 81.695 ;
        RECT -0.28 -1.04 18.41 -0.14 ;
        RECT 18.41 -1.04 19.17 80.805 ;
        RECT -0.28 0.435 4.64 81.695 ;
        RECT 5.15 0.435 6.02 79.12 ;
        RECT 6.02 0.435 6.16 78.61 ;
        RECT 6.16 0.435 7.82 4.855 ;
        RECT 7.82 0.435 10.17 4.105 ;
        RECT 10.68 0.435 11.82 4.105 ;
        RECT 11.82 0.435 11.97 4.855 ;
        RECT 11.97 0.435 12.11 78.61 ;
        RECT 12.11 0.435 15.7 81.695 ;
        RECT 16.21 0.435 17.475 80.805 ;
        RECT 17.475 0.435 18.015 3.945 ;
        RECT 18.015 0.435 18.41 80.805 ;
        RECT 4.64 0.575 5.15 81.695 ;
        RECT 10.17 0.575 10.68 4.105 ;
        RECT 15.7 0.575 16.21 80.805 ;
        RECT 8.36 4.105 8.38 4.855 ;
        RECT 8.92 4.105 11.28 4.855 ;
        RECT 6.16 5.735 7.82 11.245 ;
        RECT 8.36 5.735 8.38 8.63 ;
        RECT 8.92 5.735 11.28 8.63 ;
        RECT 11.82 5.735 11.97 11.245 ;
        RECT 7.82 8.63 11.82 11.245 ;
        RECT 6.16 12.125 11.97 13.345 ;
        RECT 6.16 14.225 11.97 19.735 ;
        RECT 6.16 20.615 11.97 21.835 ;
        RECT 6.16 22.715 11.97 28.225 ;
        RECT 6.16 29.105 11.97 30.325 ;
        RECT 6.16 31.205 11.97 36.715 ;
        RECT 6.16 37.595 11.97 38.815 ;
        RECT 6.16 39.695 11.97 45.205 ;
        RECT 6.16 46.085 11.97 47.305 ;
        RECT 6.16 48.185 11.97 53.695 ;
        RECT 6.16 54.575 11.97 55.795 ;
        RECT 6.16 56.675 11.97 62.185 ;
        RECT 6.16 63.065 11.97 64.285 ;
        RECT 6.16 65.165 11.97 70.675 ;
        RECT 6.16 71.555 11.97 78.61 ;
        RECT 5.15 79.12 12.11 81.695 ;
        RECT 15.7 80.805 19.17 81.695 ;
        RECT 2.43 0 2.69 0.435 ;
        RECT 2.99 0 3.25 0.435 ;
        RECT 5.89 0 6.15 0.435 ;
        RECT 7.96 0 8.22 0.435 ;
        RECT 8.52 0 8.78 0.435 ;
        RECT 11.42 0 11.68 0.435 ;
        RECT 13.49 0 13.75 0.435 ;
        RECT 14.05 0 14.31 0.435 ;
        RECT 16.95 0 17.21 0.435 ;
        RECT 7.96 11.245 8.22 12.125 ;
        RECT 8.52 11.245 8.78 12.125 ;
        RECT 11.42 11.245 11.68 12.125 ;
        RECT 7.96 13.345 8.22 14.225 ;
        RECT 8.52 13.345 8.78 14.225 ;
        RECT 11.42 13.345 11.68 14.225 ;
        RECT 7.96 19.735 8.22 20.615 ;
        RECT 8.52 19.735 8.78 20.615 ;
        RECT 11.42 19.735 11.68 20.615 ;
        RECT 7.96 21.835 8.22 22.715 ;
        RECT 8.52 21.835 8.78 22.715 ;
        RECT 11.42 21.835 11.68 22.715 ;
        RECT 7.96 28.225 8.22 29.105 ;
        RECT 8.52 28.225 8.78 29.105 ;
        RECT 11.42 28.225 11.68 29.105 ;
        RECT 7.96 30.325 8.22 31.205 ;
        RECT 8.52 30.325 8.78 31.205 ;
        RECT 11.42 30.325 11.68 31.205 ;
        RECT 7.96 36.715 8.22 37.595 ;
        RECT 8.52 36.715 8.78 37.595 ;
        RECT 11.42 36.715 11.68 37.595 ;
        RECT 7.96 38.815 8.22 39.695 ;
        RECT 8.52 38.815 8.78 39.695 ;
        RECT 11.42 38.815 11.68 39.695 ;
        RECT 7.96 45.205 8.22 46.085 ;
        RECT 8.52 45.205 8.78 46.085 ;
        RECT 11.42 45.205 11.68 46.085 ;
        RECT 7.96 47.305 8.22 48.185 ;
        RECT 8.52 47.305 8.78 48.185 ;
        RECT 11.42 47.305 11.68 48.185 ;
        RECT 7.96 53.695 8.22 54.575 ;
        RECT 8.52 53.695 8.78 54.575 ;
        RECT 11.42 53.695 11.68 54.575 ;
        RECT 7.96 55.795 8.22 56.675 ;
        RECT 8.52 55.795 8.78 56.675 ;
        RECT 11.42 55.795 11.68 56.675 ;
        RECT 7.96 62.185 8.22 63.065 ;
        RECT 8.52 62.185 8.78 63.065 ;
        RECT 11.42 62.185 11.68 63.065 ;
        RECT 7.96 64.285 8.22 65.165 ;
        RECT 8.52 64.285 8.78 65.165 ;
        RECT 11.42 64.285 11.68 65.165 ;
        RECT 7.96 70.675 8.22 71.555 ;
        RECT 8.52 70.675 8.78 71.555 ;
        RECT 11.42 70.675 11.68 71.555 ;
        RECT 6.02 78.61 6.15 79.12 ;
        RECT 11.42 78.61 11.68 79.12 ;
  END
END sram8t_col16

END LIBRARY
