# sram8t_array_16x16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_16x16
  CLASS BLOCK ;
  FOREIGN sram8t_array_16x16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 105.47 BY 82.735 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 70.815 11.97 71.045 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 64.795 11.97 65.025 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 62.325 11.97 62.555 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 56.305 11.97 56.535 ;
    END
  END WWL[12]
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
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 71.185 11.97 71.415 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 64.425 11.97 64.655 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 62.695 11.97 62.925 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.3 55.935 11.97 56.165 ;
    END
  END RWL[12]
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
  PIN WBL[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 93.22 4.105 93.48 8.63 ;
    END
  END WBL[15]
  PIN WBL[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.69 4.105 87.95 8.63 ;
    END
  END WBL[14]
  PIN WBL[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 82.16 4.105 82.42 8.63 ;
    END
  END WBL[13]
  PIN WBL[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 75.86 4.105 76.12 8.63 ;
    END
  END WBL[12]
  PIN WBL[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 70.33 4.105 70.59 8.63 ;
    END
  END WBL[11]
  PIN WBL[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 64.8 4.105 65.06 8.63 ;
    END
  END WBL[10]
  PIN WBL[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.27 4.105 59.53 8.63 ;
    END
  END WBL[9]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.97 4.105 53.23 8.63 ;
    END
  END WBL[8]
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
  PIN WBLB[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 93.78 4.105 94.04 8.63 ;
    END
  END WBLB[15]
  PIN WBLB[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 88.25 4.105 88.51 8.63 ;
    END
  END WBLB[14]
  PIN WBLB[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 82.72 4.105 82.98 8.63 ;
    END
  END WBLB[13]
  PIN WBLB[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 76.42 4.105 76.68 8.63 ;
    END
  END WBLB[12]
  PIN WBLB[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 70.89 4.105 71.15 8.63 ;
    END
  END WBLB[11]
  PIN WBLB[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 65.36 4.105 65.62 8.63 ;
    END
  END WBLB[10]
  PIN WBLB[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.83 4.105 60.09 8.63 ;
    END
  END WBLB[9]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.53 4.105 53.79 8.63 ;
    END
  END WBLB[8]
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
  PIN RBL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 96.68 4.105 96.94 8.63 ;
    END
  END RBL[15]
  PIN RBL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 91.15 4.105 91.41 8.63 ;
    END
  END RBL[14]
  PIN RBL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 85.62 4.105 85.88 8.63 ;
    END
  END RBL[13]
  PIN RBL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.32 4.105 79.58 8.63 ;
    END
  END RBL[12]
  PIN RBL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 73.79 4.105 74.05 8.63 ;
    END
  END RBL[11]
  PIN RBL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.26 4.105 68.52 8.63 ;
    END
  END RBL[10]
  PIN RBL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.73 4.105 62.99 8.63 ;
    END
  END RBL[9]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.43 4.105 56.69 8.63 ;
    END
  END RBL[8]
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
        RECT 6.16 78.75 11.97 78.98 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 57.095 4.085 57.355 80.665 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 103.53 0.295 ;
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
        RECT 61.62 0.295 61.85 0.435 ;
        RECT 67.15 0.295 67.38 0.435 ;
        RECT 72.68 0.295 72.91 0.435 ;
        RECT 78.21 0.295 78.44 0.435 ;
        RECT 84.51 0.295 84.74 0.435 ;
        RECT 90.04 0.295 90.27 0.435 ;
        RECT 95.57 0.295 95.8 0.435 ;
        RECT 101.1 0.295 101.33 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 104.43 81.695 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 79.12 ;
        RECT -0.14 -1.04 103.53 -0.14 ;
        RECT 103.53 -1.04 104.43 79.12 ;
        RECT -0.14 0.435 6.16 79.12 ;
        RECT 6.16 0.435 11.97 4.855 ;
        RECT 11.97 0.435 103.53 79.12 ;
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
        RECT -1.04 79.12 104.43 81.695 ;
      LAYER met2 ;
        RECT -1.04 -1.04 103.67 -0.14 ;
        RECT 103.67 -1.04 104.43 0.435 ;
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
        RECT 55.69 0.435 61.48 0.575 ;
        RECT 61.99 0.435 67.01 0.575 ;
        RECT 67.52 0.435 72.54 0.575 ;
        RECT 73.05 0.435 78.07 0.575 ;
        RECT 78.58 0.435 84.37 0.575 ;
        RECT 84.88 0.435 89.9 0.575 ;
        RECT 90.41 0.435 95.43 0.575 ;
        RECT 95.94 0.435 100.96 0.575 ;
        RECT 101.47 0.435 104.43 3.945 ;
        RECT -1.04 0.575 101.47 3.945 ;
        RECT -1.04 3.945 56.83 4.105 ;
        RECT 56.83 3.945 56.955 8.63 ;
        RECT 57.495 3.945 104.43 4.105 ;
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
        RECT 28.41 4.105 30.71 8.63 ;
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
        RECT 51.3 4.105 52.83 8.63 ;
        RECT 53.37 4.105 53.39 8.63 ;
        RECT 53.93 4.105 56.29 8.63 ;
        RECT 57.495 4.105 59.13 8.63 ;
        RECT 59.67 4.105 59.69 8.63 ;
        RECT 60.23 4.105 62.59 8.63 ;
        RECT 63.13 4.105 64.66 8.63 ;
        RECT 65.2 4.105 65.22 8.63 ;
        RECT 65.76 4.105 68.12 8.63 ;
        RECT 68.66 4.105 70.19 8.63 ;
        RECT 70.73 4.105 70.75 8.63 ;
        RECT 71.29 4.105 73.65 8.63 ;
        RECT 74.19 4.105 75.72 8.63 ;
        RECT 76.26 4.105 76.28 8.63 ;
        RECT 76.82 4.105 79.18 8.63 ;
        RECT 79.72 4.105 82.02 8.63 ;
        RECT 82.56 4.105 82.58 8.63 ;
        RECT 83.12 4.105 85.48 8.63 ;
        RECT 86.02 4.105 87.55 8.63 ;
        RECT 88.09 4.105 88.11 8.63 ;
        RECT 88.65 4.105 91.01 8.63 ;
        RECT 91.55 4.105 93.08 8.63 ;
        RECT 93.62 4.105 93.64 8.63 ;
        RECT 94.18 4.105 96.54 8.63 ;
        RECT 97.08 4.105 104.43 80.805 ;
        RECT -1.04 4.855 6.16 5.735 ;
        RECT 12.11 4.855 13.35 5.735 ;
        RECT -1.04 5.735 7.82 8.63 ;
        RECT 8.36 5.735 8.38 8.63 ;
        RECT 8.92 5.735 11.28 8.63 ;
        RECT 11.82 5.735 13.35 8.63 ;
        RECT -1.04 8.63 56.955 11.245 ;
        RECT 57.495 8.63 97.08 80.805 ;
        RECT -1.04 11.245 6.16 12.125 ;
        RECT 12.11 11.245 56.955 79.12 ;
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
        RECT -1.04 54.575 12.11 55.795 ;
        RECT -1.04 55.795 6.16 56.675 ;
        RECT -1.04 56.675 12.11 62.185 ;
        RECT -1.04 62.185 6.16 63.065 ;
        RECT -1.04 63.065 12.11 64.285 ;
        RECT -1.04 64.285 6.16 65.165 ;
        RECT -1.04 65.165 12.11 70.675 ;
        RECT -1.04 70.675 6.16 71.555 ;
        RECT -1.04 71.555 12.11 78.61 ;
        RECT -1.04 78.61 6.02 79.12 ;
        RECT -1.04 79.12 56.955 80.805 ;
        RECT -1.04 80.805 104.43 81.695 ;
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
        RECT 59.27 0 59.53 0.435 ;
        RECT 59.83 0 60.09 0.435 ;
        RECT 62.73 0 62.99 0.435 ;
        RECT 64.8 0 65.06 0.435 ;
        RECT 65.36 0 65.62 0.435 ;
        RECT 68.26 0 68.52 0.435 ;
        RECT 70.33 0 70.59 0.435 ;
        RECT 70.89 0 71.15 0.435 ;
        RECT 73.79 0 74.05 0.435 ;
        RECT 75.86 0 76.12 0.435 ;
        RECT 76.42 0 76.68 0.435 ;
        RECT 79.32 0 79.58 0.435 ;
        RECT 82.16 0 82.42 0.435 ;
        RECT 82.72 0 82.98 0.435 ;
        RECT 85.62 0 85.88 0.435 ;
        RECT 87.69 0 87.95 0.435 ;
        RECT 88.25 0 88.51 0.435 ;
        RECT 91.15 0 91.41 0.435 ;
        RECT 93.22 0 93.48 0.435 ;
        RECT 93.78 0 94.04 0.435 ;
        RECT 96.68 0 96.94 0.435 ;
        RECT 98.75 0 99.01 0.435 ;
        RECT 99.31 0 99.57 0.435 ;
        RECT 102.21 0 102.47 0.435 ;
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
END sram8t_array_16x16

END LIBRARY
