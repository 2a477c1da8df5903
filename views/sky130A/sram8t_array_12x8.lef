# sram8t_array_12x8, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_12x8
  CLASS BLOCK ;
  FOREIGN sram8t_array_12x8 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 59.69 BY 65.755 ;
  SYMMETRY X Y ;
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 53.835 11.97 54.065 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 47.815 11.97 48.045 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 45.345 11.97 45.575 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 39.325 11.97 39.555 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 36.855 11.97 37.085 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 30.835 11.97 31.065 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 28.365 11.97 28.595 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 22.345 11.97 22.575 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 19.875 11.97 20.105 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 13.855 11.97 14.085 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 11.385 11.97 11.615 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 5.365 11.97 5.595 ;
    END
  END WWL[0]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 54.205 11.97 54.435 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 47.445 11.97 47.675 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 45.715 11.97 45.945 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 38.955 11.97 39.185 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 37.225 11.97 37.455 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 30.465 11.97 30.695 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 28.735 11.97 28.965 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 21.975 11.97 22.205 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 20.245 11.97 20.475 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 13.485 11.97 13.715 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 11.755 11.97 11.985 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 4.995 11.97 5.225 ;
    END
  END RWL[0]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.44 4.105 47.7 8.63 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.91 4.105 42.17 8.63 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.38 4.105 36.64 8.63 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.85 4.105 31.11 8.63 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.55 4.105 24.81 8.63 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.02 4.105 19.28 8.63 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.49 4.105 13.75 8.63 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.96 4.105 8.22 8.63 ;
    END
  END WBL[0]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48 4.105 48.26 8.63 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.47 4.105 42.73 8.63 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.94 4.105 37.2 8.63 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.41 4.105 31.67 8.63 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.11 4.105 25.37 8.63 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.58 4.105 19.84 8.63 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.05 4.105 14.31 8.63 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.52 4.105 8.78 8.63 ;
    END
  END WBLB[0]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 50.9 4.105 51.16 8.63 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.37 4.105 45.63 8.63 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.84 4.105 40.1 8.63 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.31 4.105 34.57 8.63 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.01 4.105 28.27 8.63 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.48 4.105 22.74 8.63 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.95 4.105 17.21 8.63 ;
    END
  END RBL[1]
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
        RECT 6.16 61.77 11.97 62 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 28.675 4.085 28.935 63.685 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 57.75 0.295 ;
        RECT 4.78 0.295 5.01 0.435 ;
        RECT 10.31 0.295 10.54 0.435 ;
        RECT 15.84 0.295 16.07 0.435 ;
        RECT 21.37 0.295 21.6 0.435 ;
        RECT 26.9 0.295 27.13 0.435 ;
        RECT 33.2 0.295 33.43 0.435 ;
        RECT 38.73 0.295 38.96 0.435 ;
        RECT 44.26 0.295 44.49 0.435 ;
        RECT 49.79 0.295 50.02 0.435 ;
        RECT 55.32 0.295 55.55 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 58.65 64.715 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 62.14 ;
        RECT -0.14 -1.04 57.75 -0.14 ;
        RECT 57.75 -1.04 58.65 62.14 ;
        RECT -0.14 0.435 6.16 62.14 ;
        RECT 6.16 0.435 11.97 4.855 ;
        RECT 11.97 0.435 57.75 62.14 ;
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
        RECT 6.16 54.575 11.97 61.63 ;
        RECT -1.04 62.14 58.65 64.715 ;
      LAYER met2 ;
        RECT -1.04 -1.04 57.89 -0.14 ;
        RECT 57.89 -1.04 58.65 0.435 ;
        RECT -1.04 -0.14 -0.28 0.575 ;
        RECT -0.28 0.435 4.64 0.575 ;
        RECT 5.15 0.435 10.17 0.575 ;
        RECT 10.68 0.435 15.7 0.575 ;
        RECT 16.21 0.435 21.23 0.575 ;
        RECT 21.74 0.435 26.76 0.575 ;
        RECT 27.27 0.435 33.06 0.575 ;
        RECT 33.57 0.435 38.59 0.575 ;
        RECT 39.1 0.435 44.12 0.575 ;
        RECT 44.63 0.435 49.65 0.575 ;
        RECT 50.16 0.435 55.18 0.575 ;
        RECT 55.69 0.435 58.65 3.945 ;
        RECT -1.04 0.575 55.69 3.945 ;
        RECT -1.04 3.945 28.41 4.105 ;
        RECT 28.41 3.945 28.535 8.63 ;
        RECT 29.075 3.945 58.65 4.105 ;
        RECT -1.04 4.105 7.82 4.855 ;
        RECT 8.36 4.105 8.38 4.855 ;
        RECT 8.92 4.105 11.28 4.855 ;
        RECT 11.82 4.105 13.35 4.855 ;
        RECT 13.89 4.105 13.91 8.63 ;
        RECT 14.45 4.105 16.81 8.63 ;
        RECT 17.35 4.105 18.88 8.63 ;
        RECT 19.42 4.105 19.44 8.63 ;
        RECT 19.98 4.105 22.34 8.63 ;
        RECT 22.88 4.105 24.41 8.63 ;
        RECT 24.95 4.105 24.97 8.63 ;
        RECT 25.51 4.105 27.87 8.63 ;
        RECT 29.075 4.105 30.71 8.63 ;
        RECT 31.25 4.105 31.27 8.63 ;
        RECT 31.81 4.105 34.17 8.63 ;
        RECT 34.71 4.105 36.24 8.63 ;
        RECT 36.78 4.105 36.8 8.63 ;
        RECT 37.34 4.105 39.7 8.63 ;
        RECT 40.24 4.105 41.77 8.63 ;
        RECT 42.31 4.105 42.33 8.63 ;
        RECT 42.87 4.105 45.23 8.63 ;
        RECT 45.77 4.105 47.3 8.63 ;
        RECT 47.84 4.105 47.86 8.63 ;
        RECT 48.4 4.105 50.76 8.63 ;
        RECT 51.3 4.105 58.65 63.825 ;
        RECT -1.04 4.855 6.16 5.735 ;
        RECT 12.11 4.855 13.35 5.735 ;
        RECT -1.04 5.735 7.82 8.63 ;
        RECT 8.36 5.735 8.38 8.63 ;
        RECT 8.92 5.735 11.28 8.63 ;
        RECT 11.82 5.735 13.35 8.63 ;
        RECT -1.04 8.63 28.535 11.245 ;
        RECT 29.075 8.63 51.3 63.825 ;
        RECT -1.04 11.245 6.16 12.125 ;
        RECT 12.11 11.245 28.535 62.14 ;
        RECT -1.04 12.125 12.11 13.345 ;
        RECT -1.04 13.345 6.16 14.225 ;
        RECT -1.04 14.225 12.11 19.735 ;
        RECT -1.04 19.735 6.16 20.615 ;
        RECT -1.04 20.615 12.11 21.835 ;
        RECT -1.04 21.835 6.16 22.715 ;
        RECT -1.04 22.715 12.11 28.225 ;
        RECT -1.04 28.225 6.16 29.105 ;
        RECT -1.04 29.105 12.11 30.325 ;
        RECT -1.04 30.325 6.16 31.205 ;
        RECT -1.04 31.205 12.11 36.715 ;
        RECT -1.04 36.715 6.16 37.595 ;
        RECT -1.04 37.595 12.11 38.815 ;
        RECT -1.04 38.815 6.16 39.695 ;
        RECT -1.04 39.695 12.11 45.205 ;
        RECT -1.04 45.205 6.16 46.085 ;
        RECT -1.04 46.085 12.11 47.305 ;
        RECT -1.04 47.305 6.16 48.185 ;
        RECT -1.04 48.185 12.11 53.695 ;
        RECT -1.04 53.695 6.16 54.575 ;
        RECT -1.04 54.575 12.11 61.63 ;
        RECT -1.04 61.63 6.02 62.14 ;
        RECT -1.04 62.14 28.535 63.825 ;
        RECT -1.04 63.825 58.65 64.715 ;
        RECT 2.43 0 2.69 0.435 ;
        RECT 2.99 0 3.25 0.435 ;
        RECT 5.89 0 6.15 0.435 ;
        RECT 7.96 0 8.22 0.435 ;
        RECT 8.52 0 8.78 0.435 ;
        RECT 11.42 0 11.68 0.435 ;
        RECT 13.49 0 13.75 0.435 ;
        RECT 14.05 0 14.31 0.435 ;
        RECT 16.95 0 17.21 0.435 ;
        RECT 19.02 0 19.28 0.435 ;
        RECT 19.58 0 19.84 0.435 ;
        RECT 22.48 0 22.74 0.435 ;
        RECT 24.55 0 24.81 0.435 ;
        RECT 25.11 0 25.37 0.435 ;
        RECT 28.01 0 28.27 0.435 ;
        RECT 30.85 0 31.11 0.435 ;
        RECT 31.41 0 31.67 0.435 ;
        RECT 34.31 0 34.57 0.435 ;
        RECT 36.38 0 36.64 0.435 ;
        RECT 36.94 0 37.2 0.435 ;
        RECT 39.84 0 40.1 0.435 ;
        RECT 41.91 0 42.17 0.435 ;
        RECT 42.47 0 42.73 0.435 ;
        RECT 45.37 0 45.63 0.435 ;
        RECT 47.44 0 47.7 0.435 ;
        RECT 48 0 48.26 0.435 ;
        RECT 50.9 0 51.16 0.435 ;
        RECT 52.97 0 53.23 0.435 ;
        RECT 53.53 0 53.79 0.435 ;
        RECT 56.43 0 56.69 0.435 ;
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
        RECT 6.02 61.63 6.15 62.14 ;
        RECT 11.42 61.63 11.68 62.14 ;
  END
END sram8t_array_12x8

END LIBRARY
