# sram8t_array_12x8, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_12x8
  CLASS BLOCK ;
  FOREIGN sram8t_array_12x8 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 62.69 BY 53.98 ;
  SYMMETRY X Y ;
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
        RECT 6.46 50.31 12.57 50.54 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 30.175 3.3 30.435 51.91 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 60.75 0.295 ;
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
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 61.65 52.94 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 50.68 ;
        RECT -0.14 -1.04 60.75 -0.14 ;
        RECT 60.75 -1.04 61.65 50.68 ;
        RECT -0.14 0.435 6.46 50.68 ;
        RECT 6.46 0.435 12.57 3.755 ;
        RECT 12.57 0.435 60.75 50.68 ;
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
        RECT 6.46 44.685 12.57 50.17 ;
        RECT -1.04 50.68 61.65 52.94 ;
      LAYER met2 ;
        RECT -1.04 -1.04 60.89 -0.14 ;
        RECT 60.89 -1.04 61.65 0.435 ;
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
        RECT 58.54 0.435 61.65 3.16 ;
        RECT -1.04 0.575 58.54 3.16 ;
        RECT -1.04 3.16 29.91 3.32 ;
        RECT 29.91 3.16 30.035 7.06 ;
        RECT 30.575 3.16 61.65 3.32 ;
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
        RECT 30.575 3.32 32.36 7.06 ;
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
        RECT 54 3.32 61.65 52.05 ;
        RECT -1.04 3.755 6.46 4.635 ;
        RECT 12.71 3.755 14.1 4.635 ;
        RECT -1.04 4.635 8.27 7.06 ;
        RECT 8.81 4.635 8.83 7.06 ;
        RECT 9.37 4.635 11.88 7.06 ;
        RECT 12.42 4.635 14.1 7.06 ;
        RECT -1.04 7.06 30.035 9.205 ;
        RECT 30.575 7.06 54 52.05 ;
        RECT -1.04 9.205 6.46 10.085 ;
        RECT 12.71 9.205 30.035 50.68 ;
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
        RECT -1.04 44.685 12.71 50.17 ;
        RECT -1.04 50.17 6.32 50.68 ;
        RECT -1.04 50.68 30.035 52.05 ;
        RECT -1.04 52.05 61.65 52.94 ;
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
        RECT 6.32 50.17 6.45 50.68 ;
        RECT 12.02 50.17 12.28 50.68 ;
  END
END sram8t_array_12x8

END LIBRARY
