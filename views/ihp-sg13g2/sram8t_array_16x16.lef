# sram8t_array_16x16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_16x16
  CLASS BLOCK ;
  FOREIGN sram8t_array_16x16 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 128.1 BY 64.26 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 54.575 14.77 54.775 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 50.185 14.77 50.385 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.015 14.77 48.215 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 43.625 14.77 43.825 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 41.455 14.77 41.655 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 37.065 14.77 37.265 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 34.895 14.77 35.095 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 30.505 14.77 30.705 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 28.335 14.77 28.535 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 23.945 14.77 24.145 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 21.775 14.77 21.975 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 17.385 14.77 17.585 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 15.215 14.77 15.415 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 10.825 14.77 11.025 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 8.655 14.77 8.855 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 4.265 14.77 4.465 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 54.985 14.77 55.185 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 49.775 14.77 49.975 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.425 14.77 48.625 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 43.215 14.77 43.415 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 41.865 14.77 42.065 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 36.655 14.77 36.855 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 35.305 14.77 35.505 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 30.095 14.77 30.295 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 28.745 14.77 28.945 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 23.535 14.77 23.735 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 22.185 14.77 22.385 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 16.975 14.77 17.175 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 15.625 14.77 15.825 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 10.415 14.77 10.615 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 9.065 14.77 9.265 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 3.855 14.77 4.055 ;
    END
  END RWL[0]
  PIN WBL[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 113.755 3.07 113.955 6.77 ;
    END
  END WBL[15]
  PIN WBL[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.085 3.07 107.285 6.77 ;
    END
  END WBL[14]
  PIN WBL[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.415 3.07 100.615 6.77 ;
    END
  END WBL[13]
  PIN WBL[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.525 3.07 92.725 6.77 ;
    END
  END WBL[12]
  PIN WBL[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.855 3.07 86.055 6.77 ;
    END
  END WBL[11]
  PIN WBL[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.185 3.07 79.385 6.77 ;
    END
  END WBL[10]
  PIN WBL[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.515 3.07 72.715 6.77 ;
    END
  END WBL[9]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.625 3.07 64.825 6.77 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.955 3.07 58.155 6.77 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.285 3.07 51.485 6.77 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.615 3.07 44.815 6.77 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.945 3.07 38.145 6.77 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.055 3.07 30.255 6.77 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.385 3.07 23.585 6.77 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.715 3.07 16.915 6.77 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.045 3.07 10.245 6.77 ;
    END
  END WBL[0]
  PIN WBLB[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 114.265 3.07 114.465 6.77 ;
    END
  END WBLB[15]
  PIN WBLB[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.595 3.07 107.795 6.77 ;
    END
  END WBLB[14]
  PIN WBLB[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.925 3.07 101.125 6.77 ;
    END
  END WBLB[13]
  PIN WBLB[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.035 3.07 93.235 6.77 ;
    END
  END WBLB[12]
  PIN WBLB[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 86.365 3.07 86.565 6.77 ;
    END
  END WBLB[11]
  PIN WBLB[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.695 3.07 79.895 6.77 ;
    END
  END WBLB[10]
  PIN WBLB[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 73.025 3.07 73.225 6.77 ;
    END
  END WBLB[9]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.135 3.07 65.335 6.77 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.465 3.07 58.665 6.77 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.795 3.07 51.995 6.77 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.125 3.07 45.325 6.77 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.455 3.07 38.655 6.77 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.565 3.07 30.765 6.77 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.895 3.07 24.095 6.77 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.225 3.07 17.425 6.77 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.555 3.07 10.755 6.77 ;
    END
  END WBLB[0]
  PIN RBL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 117.915 3.07 118.115 6.77 ;
    END
  END RBL[15]
  PIN RBL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.245 3.07 111.445 6.77 ;
    END
  END RBL[14]
  PIN RBL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 104.575 3.07 104.775 6.77 ;
    END
  END RBL[13]
  PIN RBL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 96.685 3.07 96.885 6.77 ;
    END
  END RBL[12]
  PIN RBL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.015 3.07 90.215 6.77 ;
    END
  END RBL[11]
  PIN RBL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.345 3.07 83.545 6.77 ;
    END
  END RBL[10]
  PIN RBL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 76.675 3.07 76.875 6.77 ;
    END
  END RBL[9]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 68.785 3.07 68.985 6.77 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.115 3.07 62.315 6.77 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.445 3.07 55.645 6.77 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.775 3.07 48.975 6.77 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.105 3.07 42.305 6.77 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.215 3.07 34.415 6.77 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.545 3.07 27.745 6.77 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.875 3.07 21.075 6.77 ;
    END
  END RBL[1]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.205 3.07 14.405 6.77 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.68 60.52 14.77 60.72 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 69.65 3.135 69.85 62.295 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.21 0 126.37 0.335 ;
        RECT 5.93 0.335 6.13 0.545 ;
        RECT 12.6 0.335 12.8 0.545 ;
        RECT 19.27 0.335 19.47 0.545 ;
        RECT 25.94 0.335 26.14 0.545 ;
        RECT 32.61 0.335 32.81 0.545 ;
        RECT 40.5 0.335 40.7 0.545 ;
        RECT 47.17 0.335 47.37 0.545 ;
        RECT 53.84 0.335 54.04 0.545 ;
        RECT 60.51 0.335 60.71 0.545 ;
        RECT 67.18 0.335 67.38 0.545 ;
        RECT 75.07 0.335 75.27 0.545 ;
        RECT 81.74 0.335 81.94 0.545 ;
        RECT 88.41 0.335 88.61 0.545 ;
        RECT 95.08 0.335 95.28 0.545 ;
        RECT 102.97 0.335 103.17 0.545 ;
        RECT 109.64 0.335 109.84 0.545 ;
        RECT 116.31 0.335 116.51 0.545 ;
        RECT 122.98 0.335 123.18 0.545 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 127.13 63.29 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 -0.21 60.93 ;
        RECT -0.21 -0.97 126.37 -0.21 ;
        RECT 126.37 -0.97 127.13 60.93 ;
        RECT -0.21 0.545 7.68 60.93 ;
        RECT 7.68 0.545 14.77 3.645 ;
        RECT 14.77 0.545 126.37 60.93 ;
        RECT 7.68 4.675 14.77 8.445 ;
        RECT 7.68 9.475 14.77 10.205 ;
        RECT 7.68 11.235 14.77 15.005 ;
        RECT 7.68 16.035 14.77 16.765 ;
        RECT 7.68 17.795 14.77 21.565 ;
        RECT 7.68 22.595 14.77 23.325 ;
        RECT 7.68 24.355 14.77 28.125 ;
        RECT 7.68 29.155 14.77 29.885 ;
        RECT 7.68 30.915 14.77 34.685 ;
        RECT 7.68 35.715 14.77 36.445 ;
        RECT 7.68 37.475 14.77 41.245 ;
        RECT 7.68 42.275 14.77 43.005 ;
        RECT 7.68 44.035 14.77 47.805 ;
        RECT 7.68 48.835 14.77 49.565 ;
        RECT 7.68 50.595 14.77 54.365 ;
        RECT 7.68 55.395 14.77 60.31 ;
        RECT -0.97 60.93 127.13 63.29 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 126.58 -0.21 ;
        RECT 126.58 -0.97 127.13 0.545 ;
        RECT -0.97 -0.21 -0.42 0.755 ;
        RECT -0.42 0.545 5.72 0.755 ;
        RECT 6.34 0.545 12.39 0.755 ;
        RECT 13.01 0.545 19.06 0.755 ;
        RECT 19.68 0.545 25.73 0.755 ;
        RECT 26.35 0.545 32.4 0.755 ;
        RECT 33.02 0.545 40.29 0.755 ;
        RECT 40.91 0.545 46.96 0.755 ;
        RECT 47.58 0.545 53.63 0.755 ;
        RECT 54.25 0.545 60.3 0.755 ;
        RECT 60.92 0.545 66.97 0.755 ;
        RECT 67.59 0.545 74.86 0.755 ;
        RECT 75.48 0.545 81.53 0.755 ;
        RECT 82.15 0.545 88.2 0.755 ;
        RECT 88.82 0.545 94.87 0.755 ;
        RECT 95.49 0.545 102.76 0.755 ;
        RECT 103.38 0.545 109.43 0.755 ;
        RECT 110.05 0.545 116.1 0.755 ;
        RECT 116.72 0.545 122.77 0.755 ;
        RECT 123.39 0.545 127.13 2.925 ;
        RECT -0.97 0.755 123.39 2.925 ;
        RECT -0.97 2.925 69.195 3.07 ;
        RECT 69.195 2.925 69.44 8.445 ;
        RECT 70.06 2.925 127.13 3.07 ;
        RECT -0.97 3.07 9.835 3.645 ;
        RECT 10.965 3.07 13.995 3.645 ;
        RECT 14.615 3.07 16.505 3.645 ;
        RECT 17.635 3.07 20.665 6.77 ;
        RECT 21.285 3.07 23.175 6.77 ;
        RECT 24.305 3.07 27.335 6.77 ;
        RECT 27.955 3.07 29.845 6.77 ;
        RECT 30.975 3.07 34.005 6.77 ;
        RECT 34.625 3.07 37.735 6.77 ;
        RECT 38.865 3.07 41.895 6.77 ;
        RECT 42.515 3.07 44.405 6.77 ;
        RECT 45.535 3.07 48.565 6.77 ;
        RECT 49.185 3.07 51.075 6.77 ;
        RECT 52.205 3.07 55.235 6.77 ;
        RECT 55.855 3.07 57.745 6.77 ;
        RECT 58.875 3.07 61.905 6.77 ;
        RECT 62.525 3.07 64.415 6.77 ;
        RECT 65.545 3.07 68.575 6.77 ;
        RECT 70.06 3.07 72.305 6.77 ;
        RECT 73.435 3.07 76.465 6.77 ;
        RECT 77.085 3.07 78.975 6.77 ;
        RECT 80.105 3.07 83.135 6.77 ;
        RECT 83.755 3.07 85.645 6.77 ;
        RECT 86.775 3.07 89.805 6.77 ;
        RECT 90.425 3.07 92.315 6.77 ;
        RECT 93.445 3.07 96.475 6.77 ;
        RECT 97.095 3.07 100.205 6.77 ;
        RECT 101.335 3.07 104.365 6.77 ;
        RECT 104.985 3.07 106.875 6.77 ;
        RECT 108.005 3.07 111.035 6.77 ;
        RECT 111.655 3.07 113.545 6.77 ;
        RECT 114.675 3.07 117.705 6.77 ;
        RECT 118.325 3.07 127.13 62.505 ;
        RECT -0.97 3.645 7.68 4.675 ;
        RECT 14.98 3.645 16.505 4.675 ;
        RECT -0.97 4.675 9.835 6.77 ;
        RECT 10.965 4.675 13.995 6.77 ;
        RECT 14.615 4.675 16.505 6.77 ;
        RECT -0.97 6.77 69.195 8.445 ;
        RECT 70.06 6.77 118.325 62.505 ;
        RECT -0.97 8.445 7.68 9.475 ;
        RECT 14.98 8.445 69.44 60.93 ;
        RECT -0.97 9.475 14.98 10.205 ;
        RECT -0.97 10.205 7.68 11.235 ;
        RECT -0.97 11.235 14.98 15.005 ;
        RECT -0.97 15.005 7.68 16.035 ;
        RECT -0.97 16.035 14.98 16.765 ;
        RECT -0.97 16.765 7.68 17.795 ;
        RECT -0.97 17.795 14.98 21.565 ;
        RECT -0.97 21.565 7.68 22.595 ;
        RECT -0.97 22.595 14.98 23.325 ;
        RECT -0.97 23.325 7.68 24.355 ;
        RECT -0.97 24.355 14.98 28.125 ;
        RECT -0.97 28.125 7.68 29.155 ;
        RECT -0.97 29.155 14.98 29.885 ;
        RECT -0.97 29.885 7.68 30.915 ;
        RECT -0.97 30.915 14.98 34.685 ;
        RECT -0.97 34.685 7.68 35.715 ;
        RECT -0.97 35.715 14.98 36.445 ;
        RECT -0.97 36.445 7.68 37.475 ;
        RECT -0.97 37.475 14.98 41.245 ;
        RECT -0.97 41.245 7.68 42.275 ;
        RECT -0.97 42.275 14.98 43.005 ;
        RECT -0.97 43.005 7.68 44.035 ;
        RECT -0.97 44.035 14.98 47.805 ;
        RECT -0.97 47.805 7.68 48.835 ;
        RECT -0.97 48.835 14.98 49.565 ;
        RECT -0.97 49.565 7.68 50.595 ;
        RECT -0.97 50.595 14.98 54.365 ;
        RECT -0.97 54.365 7.68 55.395 ;
        RECT -0.97 55.395 14.98 60.31 ;
        RECT -0.97 60.31 7.47 60.93 ;
        RECT -0.97 60.93 69.44 62.505 ;
        RECT -0.97 62.505 127.13 63.29 ;
        RECT 3.375 0 3.575 0.545 ;
        RECT 3.885 0 4.085 0.545 ;
        RECT 7.535 0 7.735 0.545 ;
        RECT 10.045 0 10.245 0.545 ;
        RECT 10.555 0 10.755 0.545 ;
        RECT 14.205 0 14.405 0.545 ;
        RECT 16.715 0 16.915 0.545 ;
        RECT 17.225 0 17.425 0.545 ;
        RECT 20.875 0 21.075 0.545 ;
        RECT 23.385 0 23.585 0.545 ;
        RECT 23.895 0 24.095 0.545 ;
        RECT 27.545 0 27.745 0.545 ;
        RECT 30.055 0 30.255 0.545 ;
        RECT 30.565 0 30.765 0.545 ;
        RECT 34.215 0 34.415 0.545 ;
        RECT 37.945 0 38.145 0.545 ;
        RECT 38.455 0 38.655 0.545 ;
        RECT 42.105 0 42.305 0.545 ;
        RECT 44.615 0 44.815 0.545 ;
        RECT 45.125 0 45.325 0.545 ;
        RECT 48.775 0 48.975 0.545 ;
        RECT 51.285 0 51.485 0.545 ;
        RECT 51.795 0 51.995 0.545 ;
        RECT 55.445 0 55.645 0.545 ;
        RECT 57.955 0 58.155 0.545 ;
        RECT 58.465 0 58.665 0.545 ;
        RECT 62.115 0 62.315 0.545 ;
        RECT 64.625 0 64.825 0.545 ;
        RECT 65.135 0 65.335 0.545 ;
        RECT 68.785 0 68.985 0.545 ;
        RECT 72.515 0 72.715 0.545 ;
        RECT 73.025 0 73.225 0.545 ;
        RECT 76.675 0 76.875 0.545 ;
        RECT 79.185 0 79.385 0.545 ;
        RECT 79.695 0 79.895 0.545 ;
        RECT 83.345 0 83.545 0.545 ;
        RECT 85.855 0 86.055 0.545 ;
        RECT 86.365 0 86.565 0.545 ;
        RECT 90.015 0 90.215 0.545 ;
        RECT 92.525 0 92.725 0.545 ;
        RECT 93.035 0 93.235 0.545 ;
        RECT 96.685 0 96.885 0.545 ;
        RECT 100.415 0 100.615 0.545 ;
        RECT 100.925 0 101.125 0.545 ;
        RECT 104.575 0 104.775 0.545 ;
        RECT 107.085 0 107.285 0.545 ;
        RECT 107.595 0 107.795 0.545 ;
        RECT 111.245 0 111.445 0.545 ;
        RECT 113.755 0 113.955 0.545 ;
        RECT 114.265 0 114.465 0.545 ;
        RECT 117.915 0 118.115 0.545 ;
        RECT 120.425 0 120.625 0.545 ;
        RECT 120.935 0 121.135 0.545 ;
        RECT 124.585 0 124.785 0.545 ;
        RECT 7.68 3.645 7.735 4.675 ;
        RECT 7.68 8.445 7.735 9.475 ;
        RECT 10.045 8.445 10.245 9.475 ;
        RECT 10.555 8.445 10.755 9.475 ;
        RECT 14.205 8.445 14.405 9.475 ;
        RECT 7.68 10.205 7.735 11.235 ;
        RECT 10.045 10.205 10.245 11.235 ;
        RECT 10.555 10.205 10.755 11.235 ;
        RECT 14.205 10.205 14.405 11.235 ;
        RECT 7.68 15.005 7.735 16.035 ;
        RECT 10.045 15.005 10.245 16.035 ;
        RECT 10.555 15.005 10.755 16.035 ;
        RECT 14.205 15.005 14.405 16.035 ;
        RECT 7.68 16.765 7.735 17.795 ;
        RECT 10.045 16.765 10.245 17.795 ;
        RECT 10.555 16.765 10.755 17.795 ;
        RECT 14.205 16.765 14.405 17.795 ;
        RECT 7.68 21.565 7.735 22.595 ;
        RECT 10.045 21.565 10.245 22.595 ;
        RECT 10.555 21.565 10.755 22.595 ;
        RECT 14.205 21.565 14.405 22.595 ;
        RECT 7.68 23.325 7.735 24.355 ;
        RECT 10.045 23.325 10.245 24.355 ;
        RECT 10.555 23.325 10.755 24.355 ;
        RECT 14.205 23.325 14.405 24.355 ;
        RECT 7.68 28.125 7.735 29.155 ;
        RECT 10.045 28.125 10.245 29.155 ;
        RECT 10.555 28.125 10.755 29.155 ;
        RECT 14.205 28.125 14.405 29.155 ;
        RECT 7.68 29.885 7.735 30.915 ;
        RECT 10.045 29.885 10.245 30.915 ;
        RECT 10.555 29.885 10.755 30.915 ;
        RECT 14.205 29.885 14.405 30.915 ;
        RECT 7.68 34.685 7.735 35.715 ;
        RECT 10.045 34.685 10.245 35.715 ;
        RECT 10.555 34.685 10.755 35.715 ;
        RECT 14.205 34.685 14.405 35.715 ;
        RECT 7.68 36.445 7.735 37.475 ;
        RECT 10.045 36.445 10.245 37.475 ;
        RECT 10.555 36.445 10.755 37.475 ;
        RECT 14.205 36.445 14.405 37.475 ;
        RECT 7.68 41.245 7.735 42.275 ;
        RECT 10.045 41.245 10.245 42.275 ;
        RECT 10.555 41.245 10.755 42.275 ;
        RECT 14.205 41.245 14.405 42.275 ;
        RECT 7.68 43.005 7.735 44.035 ;
        RECT 10.045 43.005 10.245 44.035 ;
        RECT 10.555 43.005 10.755 44.035 ;
        RECT 14.205 43.005 14.405 44.035 ;
        RECT 7.68 47.805 7.735 48.835 ;
        RECT 10.045 47.805 10.245 48.835 ;
        RECT 10.555 47.805 10.755 48.835 ;
        RECT 14.205 47.805 14.405 48.835 ;
        RECT 7.68 49.565 7.735 50.595 ;
        RECT 10.045 49.565 10.245 50.595 ;
        RECT 10.555 49.565 10.755 50.595 ;
        RECT 14.205 49.565 14.405 50.595 ;
        RECT 7.68 54.365 7.735 55.395 ;
        RECT 10.045 54.365 10.245 55.395 ;
        RECT 10.555 54.365 10.755 55.395 ;
        RECT 14.205 54.365 14.405 55.395 ;
        RECT 7.535 60.31 7.735 60.93 ;
        RECT 14.205 60.31 14.405 60.93 ;
  END
END sram8t_array_16x16

END LIBRARY
