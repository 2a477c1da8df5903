# sram8t_array_16x16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_16x16
  CLASS BLOCK ;
  FOREIGN sram8t_array_16x16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 110.87 BY 67.82 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 57.785 12.57 58.015 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 52.705 12.57 52.935 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 50.865 12.57 51.095 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 45.785 12.57 46.015 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 43.945 12.57 44.175 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 38.865 12.57 39.095 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 37.025 12.57 37.255 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 31.945 12.57 32.175 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 30.105 12.57 30.335 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 25.025 12.57 25.255 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 23.185 12.57 23.415 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 18.105 12.57 18.335 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.265 12.57 16.495 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 11.185 12.57 11.415 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.345 12.57 9.575 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 4.265 12.57 4.495 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 58.155 12.57 58.385 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 52.335 12.57 52.565 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 51.235 12.57 51.465 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 45.415 12.57 45.645 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 44.315 12.57 44.545 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 38.495 12.57 38.725 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 37.395 12.57 37.625 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 31.575 12.57 31.805 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 30.475 12.57 30.705 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 24.655 12.57 24.885 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 23.555 12.57 23.785 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 17.735 12.57 17.965 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.635 12.57 16.865 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 10.815 12.57 11.045 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.715 12.57 9.945 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 3.895 12.57 4.125 ;
    END
  END RWL[0]
  PIN WBL[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 98.17 3.32 98.43 7.06 ;
    END
  END WBL[15]
  PIN WBL[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 92.34 3.32 92.6 7.06 ;
    END
  END WBL[14]
  PIN WBL[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 86.51 3.32 86.77 7.06 ;
    END
  END WBL[13]
  PIN WBL[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.91 3.32 80.17 7.06 ;
    END
  END WBL[12]
  PIN WBL[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.08 3.32 74.34 7.06 ;
    END
  END WBL[11]
  PIN WBL[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.25 3.32 68.51 7.06 ;
    END
  END WBL[10]
  PIN WBL[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.42 3.32 62.68 7.06 ;
    END
  END WBL[9]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.82 3.32 56.08 7.06 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.99 3.32 50.25 7.06 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.16 3.32 44.42 7.06 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.33 3.32 38.59 7.06 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.5 3.32 32.76 7.06 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.9 3.32 26.16 7.06 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.07 3.32 20.33 7.06 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.24 3.32 14.5 7.06 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.41 3.32 8.67 7.06 ;
    END
  END WBL[0]
  PIN WBLB[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 98.73 3.32 98.99 7.06 ;
    END
  END WBLB[15]
  PIN WBLB[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 92.9 3.32 93.16 7.06 ;
    END
  END WBLB[14]
  PIN WBLB[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.07 3.32 87.33 7.06 ;
    END
  END WBLB[13]
  PIN WBLB[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.47 3.32 80.73 7.06 ;
    END
  END WBLB[12]
  PIN WBLB[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.64 3.32 74.9 7.06 ;
    END
  END WBLB[11]
  PIN WBLB[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.81 3.32 69.07 7.06 ;
    END
  END WBLB[10]
  PIN WBLB[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.98 3.32 63.24 7.06 ;
    END
  END WBLB[9]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.38 3.32 56.64 7.06 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 50.55 3.32 50.81 7.06 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.72 3.32 44.98 7.06 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.89 3.32 39.15 7.06 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.06 3.32 33.32 7.06 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 26.46 3.32 26.72 7.06 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.63 3.32 20.89 7.06 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.8 3.32 15.06 7.06 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.97 3.32 9.23 7.06 ;
    END
  END WBLB[0]
  PIN RBL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 101.78 3.32 102.04 7.06 ;
    END
  END RBL[15]
  PIN RBL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 95.95 3.32 96.21 7.06 ;
    END
  END RBL[14]
  PIN RBL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 90.12 3.32 90.38 7.06 ;
    END
  END RBL[13]
  PIN RBL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.52 3.32 83.78 7.06 ;
    END
  END RBL[12]
  PIN RBL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.69 3.32 77.95 7.06 ;
    END
  END RBL[11]
  PIN RBL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 71.86 3.32 72.12 7.06 ;
    END
  END RBL[10]
  PIN RBL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.03 3.32 66.29 7.06 ;
    END
  END RBL[9]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.43 3.32 59.69 7.06 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.6 3.32 53.86 7.06 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.77 3.32 48.03 7.06 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.94 3.32 42.2 7.06 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.11 3.32 36.37 7.06 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.51 3.32 29.77 7.06 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.68 3.32 23.94 7.06 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.85 3.32 18.11 7.06 ;
    END
  END RBL[1]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.02 3.32 12.28 7.06 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.46 64.15 12.57 64.38 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 60.095 3.3 60.355 65.75 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 108.93 0.295 ;
        RECT 4.93 0.295 5.16 0.435 ;
        RECT 10.76 0.295 10.99 0.435 ;
        RECT 16.59 0.295 16.82 0.435 ;
        RECT 22.42 0.295 22.65 0.435 ;
        RECT 28.25 0.295 28.48 0.435 ;
        RECT 34.85 0.295 35.08 0.435 ;
        RECT 40.68 0.295 40.91 0.435 ;
        RECT 46.51 0.295 46.74 0.435 ;
        RECT 52.34 0.295 52.57 0.435 ;
        RECT 58.17 0.295 58.4 0.435 ;
        RECT 64.77 0.295 65 0.435 ;
        RECT 70.6 0.295 70.83 0.435 ;
        RECT 76.43 0.295 76.66 0.435 ;
        RECT 82.26 0.295 82.49 0.435 ;
        RECT 88.86 0.295 89.09 0.435 ;
        RECT 94.69 0.295 94.92 0.435 ;
        RECT 100.52 0.295 100.75 0.435 ;
        RECT 106.35 0.295 106.58 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 109.83 66.78 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 64.52 ;
        RECT -0.14 -1.04 108.93 -0.14 ;
        RECT 108.93 -1.04 109.83 64.52 ;
        RECT -0.14 0.435 6.46 64.52 ;
        RECT 6.46 0.435 12.57 3.755 ;
        RECT 12.57 0.435 108.93 64.52 ;
        RECT 6.46 4.635 12.57 9.205 ;
        RECT 6.46 10.085 12.57 10.675 ;
        RECT 6.46 11.555 12.57 16.125 ;
        RECT 6.46 17.005 12.57 17.595 ;
        RECT 6.46 18.475 12.57 23.045 ;
        RECT 6.46 23.925 12.57 24.515 ;
        RECT 6.46 25.395 12.57 29.965 ;
        RECT 6.46 30.845 12.57 31.435 ;
        RECT 6.46 32.315 12.57 36.885 ;
        RECT 6.46 37.765 12.57 38.355 ;
        RECT 6.46 39.235 12.57 43.805 ;
        RECT 6.46 44.685 12.57 45.275 ;
        RECT 6.46 46.155 12.57 50.725 ;
        RECT 6.46 51.605 12.57 52.195 ;
        RECT 6.46 53.075 12.57 57.645 ;
        RECT 6.46 58.525 12.57 64.01 ;
        RECT -1.04 64.52 109.83 66.78 ;
      LAYER met2 ;
        RECT -1.04 -1.04 109.07 -0.14 ;
        RECT 109.07 -1.04 109.83 0.435 ;
        RECT -1.04 -0.14 -0.28 0.575 ;
        RECT -0.28 0.435 4.79 0.575 ;
        RECT 5.3 0.435 10.62 0.575 ;
        RECT 11.13 0.435 16.45 0.575 ;
        RECT 16.96 0.435 22.28 0.575 ;
        RECT 22.79 0.435 28.11 0.575 ;
        RECT 28.62 0.435 34.71 0.575 ;
        RECT 35.22 0.435 40.54 0.575 ;
        RECT 41.05 0.435 46.37 0.575 ;
        RECT 46.88 0.435 52.2 0.575 ;
        RECT 52.71 0.435 58.03 0.575 ;
        RECT 58.54 0.435 64.63 0.575 ;
        RECT 65.14 0.435 70.46 0.575 ;
        RECT 70.97 0.435 76.29 0.575 ;
        RECT 76.8 0.435 82.12 0.575 ;
        RECT 82.63 0.435 88.72 0.575 ;
        RECT 89.23 0.435 94.55 0.575 ;
        RECT 95.06 0.435 100.38 0.575 ;
        RECT 100.89 0.435 106.21 0.575 ;
        RECT 106.72 0.435 109.83 3.16 ;
        RECT -1.04 0.575 106.72 3.16 ;
        RECT -1.04 3.16 59.83 3.32 ;
        RECT 59.83 3.16 59.955 7.06 ;
        RECT 60.495 3.16 109.83 3.32 ;
        RECT -1.04 3.32 8.27 3.755 ;
        RECT 8.81 3.32 8.83 3.755 ;
        RECT 9.37 3.32 11.88 3.755 ;
        RECT 12.42 3.32 14.1 3.755 ;
        RECT 14.64 3.32 14.66 7.06 ;
        RECT 15.2 3.32 17.71 7.06 ;
        RECT 18.25 3.32 19.93 7.06 ;
        RECT 20.47 3.32 20.49 7.06 ;
        RECT 21.03 3.32 23.54 7.06 ;
        RECT 24.08 3.32 25.76 7.06 ;
        RECT 26.3 3.32 26.32 7.06 ;
        RECT 26.86 3.32 29.37 7.06 ;
        RECT 29.91 3.32 32.36 7.06 ;
        RECT 32.9 3.32 32.92 7.06 ;
        RECT 33.46 3.32 35.97 7.06 ;
        RECT 36.51 3.32 38.19 7.06 ;
        RECT 38.73 3.32 38.75 7.06 ;
        RECT 39.29 3.32 41.8 7.06 ;
        RECT 42.34 3.32 44.02 7.06 ;
        RECT 44.56 3.32 44.58 7.06 ;
        RECT 45.12 3.32 47.63 7.06 ;
        RECT 48.17 3.32 49.85 7.06 ;
        RECT 50.39 3.32 50.41 7.06 ;
        RECT 50.95 3.32 53.46 7.06 ;
        RECT 54 3.32 55.68 7.06 ;
        RECT 56.22 3.32 56.24 7.06 ;
        RECT 56.78 3.32 59.29 7.06 ;
        RECT 60.495 3.32 62.28 7.06 ;
        RECT 62.82 3.32 62.84 7.06 ;
        RECT 63.38 3.32 65.89 7.06 ;
        RECT 66.43 3.32 68.11 7.06 ;
        RECT 68.65 3.32 68.67 7.06 ;
        RECT 69.21 3.32 71.72 7.06 ;
        RECT 72.26 3.32 73.94 7.06 ;
        RECT 74.48 3.32 74.5 7.06 ;
        RECT 75.04 3.32 77.55 7.06 ;
        RECT 78.09 3.32 79.77 7.06 ;
        RECT 80.31 3.32 80.33 7.06 ;
        RECT 80.87 3.32 83.38 7.06 ;
        RECT 83.92 3.32 86.37 7.06 ;
        RECT 86.91 3.32 86.93 7.06 ;
        RECT 87.47 3.32 89.98 7.06 ;
        RECT 90.52 3.32 92.2 7.06 ;
        RECT 92.74 3.32 92.76 7.06 ;
        RECT 93.3 3.32 95.81 7.06 ;
        RECT 96.35 3.32 98.03 7.06 ;
        RECT 98.57 3.32 98.59 7.06 ;
        RECT 99.13 3.32 101.64 7.06 ;
        RECT 102.18 3.32 109.83 65.89 ;
        RECT -1.04 3.755 6.46 4.635 ;
        RECT 12.71 3.755 14.1 4.635 ;
        RECT -1.04 4.635 8.27 7.06 ;
        RECT 8.81 4.635 8.83 7.06 ;
        RECT 9.37 4.635 11.88 7.06 ;
        RECT 12.42 4.635 14.1 7.06 ;
        RECT -1.04 7.06 59.955 9.205 ;
        RECT 60.495 7.06 102.18 65.89 ;
        RECT -1.04 9.205 6.46 10.085 ;
        RECT 12.71 9.205 59.955 64.52 ;
        RECT -1.04 10.085 12.71 10.675 ;
        RECT -1.04 10.675 6.46 11.555 ;
        RECT -1.04 11.555 12.71 16.125 ;
        RECT -1.04 16.125 6.46 17.005 ;
        RECT -1.04 17.005 12.71 17.595 ;
        RECT -1.04 17.595 6.46 18.475 ;
        RECT -1.04 18.475 12.71 23.045 ;
        RECT -1.04 23.045 6.46 23.925 ;
        RECT -1.04 23.925 12.71 24.515 ;
        RECT -1.04 24.515 6.46 25.395 ;
        RECT -1.04 25.395 12.71 29.965 ;
        RECT -1.04 29.965 6.46 30.845 ;
        RECT -1.04 30.845 12.71 31.435 ;
        RECT -1.04 31.435 6.46 32.315 ;
        RECT -1.04 32.315 12.71 36.885 ;
        RECT -1.04 36.885 6.46 37.765 ;
        RECT -1.04 37.765 12.71 38.355 ;
        RECT -1.04 38.355 6.46 39.235 ;
        RECT -1.04 39.235 12.71 43.805 ;
        RECT -1.04 43.805 6.46 44.685 ;
        RECT -1.04 44.685 12.71 45.275 ;
        RECT -1.04 45.275 6.46 46.155 ;
        RECT -1.04 46.155 12.71 50.725 ;
        RECT -1.04 50.725 6.46 51.605 ;
        RECT -1.04 51.605 12.71 52.195 ;
        RECT -1.04 52.195 6.46 53.075 ;
        RECT -1.04 53.075 12.71 57.645 ;
        RECT -1.04 57.645 6.46 58.525 ;
        RECT -1.04 58.525 12.71 64.01 ;
        RECT -1.04 64.01 6.32 64.52 ;
        RECT -1.04 64.52 59.955 65.89 ;
        RECT -1.04 65.89 109.83 66.78 ;
        RECT 2.58 0 2.84 0.435 ;
        RECT 3.14 0 3.4 0.435 ;
        RECT 6.19 0 6.45 0.435 ;
        RECT 8.41 0 8.67 0.435 ;
        RECT 8.97 0 9.23 0.435 ;
        RECT 12.02 0 12.28 0.435 ;
        RECT 14.24 0 14.5 0.435 ;
        RECT 14.8 0 15.06 0.435 ;
        RECT 17.85 0 18.11 0.435 ;
        RECT 20.07 0 20.33 0.435 ;
        RECT 20.63 0 20.89 0.435 ;
        RECT 23.68 0 23.94 0.435 ;
        RECT 25.9 0 26.16 0.435 ;
        RECT 26.46 0 26.72 0.435 ;
        RECT 29.51 0 29.77 0.435 ;
        RECT 32.5 0 32.76 0.435 ;
        RECT 33.06 0 33.32 0.435 ;
        RECT 36.11 0 36.37 0.435 ;
        RECT 38.33 0 38.59 0.435 ;
        RECT 38.89 0 39.15 0.435 ;
        RECT 41.94 0 42.2 0.435 ;
        RECT 44.16 0 44.42 0.435 ;
        RECT 44.72 0 44.98 0.435 ;
        RECT 47.77 0 48.03 0.435 ;
        RECT 49.99 0 50.25 0.435 ;
        RECT 50.55 0 50.81 0.435 ;
        RECT 53.6 0 53.86 0.435 ;
        RECT 55.82 0 56.08 0.435 ;
        RECT 56.38 0 56.64 0.435 ;
        RECT 59.43 0 59.69 0.435 ;
        RECT 62.42 0 62.68 0.435 ;
        RECT 62.98 0 63.24 0.435 ;
        RECT 66.03 0 66.29 0.435 ;
        RECT 68.25 0 68.51 0.435 ;
        RECT 68.81 0 69.07 0.435 ;
        RECT 71.86 0 72.12 0.435 ;
        RECT 74.08 0 74.34 0.435 ;
        RECT 74.64 0 74.9 0.435 ;
        RECT 77.69 0 77.95 0.435 ;
        RECT 79.91 0 80.17 0.435 ;
        RECT 80.47 0 80.73 0.435 ;
        RECT 83.52 0 83.78 0.435 ;
        RECT 86.51 0 86.77 0.435 ;
        RECT 87.07 0 87.33 0.435 ;
        RECT 90.12 0 90.38 0.435 ;
        RECT 92.34 0 92.6 0.435 ;
        RECT 92.9 0 93.16 0.435 ;
        RECT 95.95 0 96.21 0.435 ;
        RECT 98.17 0 98.43 0.435 ;
        RECT 98.73 0 98.99 0.435 ;
        RECT 101.78 0 102.04 0.435 ;
        RECT 104 0 104.26 0.435 ;
        RECT 104.56 0 104.82 0.435 ;
        RECT 107.61 0 107.87 0.435 ;
        RECT 8.41 9.205 8.67 10.085 ;
        RECT 8.97 9.205 9.23 10.085 ;
        RECT 12.02 9.205 12.28 10.085 ;
        RECT 8.41 10.675 8.67 11.555 ;
        RECT 8.97 10.675 9.23 11.555 ;
        RECT 12.02 10.675 12.28 11.555 ;
        RECT 8.41 16.125 8.67 17.005 ;
        RECT 8.97 16.125 9.23 17.005 ;
        RECT 12.02 16.125 12.28 17.005 ;
        RECT 8.41 17.595 8.67 18.475 ;
        RECT 8.97 17.595 9.23 18.475 ;
        RECT 12.02 17.595 12.28 18.475 ;
        RECT 8.41 23.045 8.67 23.925 ;
        RECT 8.97 23.045 9.23 23.925 ;
        RECT 12.02 23.045 12.28 23.925 ;
        RECT 8.41 24.515 8.67 25.395 ;
        RECT 8.97 24.515 9.23 25.395 ;
        RECT 12.02 24.515 12.28 25.395 ;
        RECT 8.41 29.965 8.67 30.845 ;
        RECT 8.97 29.965 9.23 30.845 ;
        RECT 12.02 29.965 12.28 30.845 ;
        RECT 8.41 31.435 8.67 32.315 ;
        RECT 8.97 31.435 9.23 32.315 ;
        RECT 12.02 31.435 12.28 32.315 ;
        RECT 8.41 36.885 8.67 37.765 ;
        RECT 8.97 36.885 9.23 37.765 ;
        RECT 12.02 36.885 12.28 37.765 ;
        RECT 8.41 38.355 8.67 39.235 ;
        RECT 8.97 38.355 9.23 39.235 ;
        RECT 12.02 38.355 12.28 39.235 ;
        RECT 8.41 43.805 8.67 44.685 ;
        RECT 8.97 43.805 9.23 44.685 ;
        RECT 12.02 43.805 12.28 44.685 ;
        RECT 8.41 45.275 8.67 46.155 ;
        RECT 8.97 45.275 9.23 46.155 ;
        RECT 12.02 45.275 12.28 46.155 ;
        RECT 8.41 50.725 8.67 51.605 ;
        RECT 8.97 50.725 9.23 51.605 ;
        RECT 12.02 50.725 12.28 51.605 ;
        RECT 8.41 52.195 8.67 53.075 ;
        RECT 8.97 52.195 9.23 53.075 ;
        RECT 12.02 52.195 12.28 53.075 ;
        RECT 8.41 57.645 8.67 58.525 ;
        RECT 8.97 57.645 9.23 58.525 ;
        RECT 12.02 57.645 12.28 58.525 ;
        RECT 6.32 64.01 6.45 64.52 ;
        RECT 12.02 64.01 12.28 64.52 ;
  END
END sram8t_array_16x16

END LIBRARY
