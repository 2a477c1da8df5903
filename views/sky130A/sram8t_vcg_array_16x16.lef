# sram8t_vcg_array_16x16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_array_16x16
  CLASS BLOCK ;
  FOREIGN sram8t_vcg_array_16x16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 132.36 BY 122.445 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 104.795 12.57 105.025 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 97.695 12.57 97.925 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 92.125 12.57 92.355 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 85.025 12.57 85.255 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 79.455 12.57 79.685 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 72.355 12.57 72.585 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 66.785 12.57 67.015 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 59.685 12.57 59.915 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 54.115 12.57 54.345 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 47.015 12.57 47.245 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 41.445 12.57 41.675 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 34.345 12.57 34.575 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 28.775 12.57 29.005 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 21.675 12.57 21.905 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.105 12.57 16.335 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.005 12.57 9.235 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 105.165 12.57 105.395 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 97.325 12.57 97.555 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 92.495 12.57 92.725 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 84.655 12.57 84.885 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 79.825 12.57 80.055 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 71.985 12.57 72.215 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 67.155 12.57 67.385 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 59.315 12.57 59.545 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 54.485 12.57 54.715 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 46.645 12.57 46.875 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 41.815 12.57 42.045 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 33.975 12.57 34.205 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 29.145 12.57 29.375 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 21.305 12.57 21.535 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.475 12.57 16.705 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 8.635 12.57 8.865 ;
    END
  END RWL[0]
  PIN RGND[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 102.225 12.57 103.915 ;
    END
  END RGND[15]
  PIN RGND[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 98.805 12.57 100.495 ;
    END
  END RGND[14]
  PIN RGND[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 89.555 12.57 91.245 ;
    END
  END RGND[13]
  PIN RGND[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 86.135 12.57 87.825 ;
    END
  END RGND[12]
  PIN RGND[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 76.885 12.57 78.575 ;
    END
  END RGND[11]
  PIN RGND[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 73.465 12.57 75.155 ;
    END
  END RGND[10]
  PIN RGND[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 64.215 12.57 65.905 ;
    END
  END RGND[9]
  PIN RGND[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 60.795 12.57 62.485 ;
    END
  END RGND[8]
  PIN RGND[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 51.545 12.57 53.235 ;
    END
  END RGND[7]
  PIN RGND[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 48.125 12.57 49.815 ;
    END
  END RGND[6]
  PIN RGND[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 38.875 12.57 40.565 ;
    END
  END RGND[5]
  PIN RGND[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 35.455 12.57 37.145 ;
    END
  END RGND[4]
  PIN RGND[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 26.205 12.57 27.895 ;
    END
  END RGND[3]
  PIN RGND[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 22.785 12.57 24.475 ;
    END
  END RGND[2]
  PIN RGND[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 13.535 12.57 15.225 ;
    END
  END RGND[1]
  PIN RGND[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 10.115 12.57 11.805 ;
    END
  END RGND[0]
  PIN WBL[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 98.02 6.195 98.28 12.81 ;
    END
  END WBL[15]
  PIN WBL[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 92.19 6.195 92.45 12.81 ;
    END
  END WBL[14]
  PIN WBL[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 86.36 6.195 86.62 12.81 ;
    END
  END WBL[13]
  PIN WBL[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.76 6.195 80.02 12.81 ;
    END
  END WBL[12]
  PIN WBL[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 73.93 6.195 74.19 12.81 ;
    END
  END WBL[11]
  PIN WBL[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.1 6.195 68.36 12.81 ;
    END
  END WBL[10]
  PIN WBL[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.27 6.195 62.53 12.81 ;
    END
  END WBL[9]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.67 6.195 55.93 12.81 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.84 6.195 50.1 12.81 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.01 6.195 44.27 12.81 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.18 6.195 38.44 12.81 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.35 6.195 32.61 12.81 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.75 6.195 26.01 12.81 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.92 6.195 20.18 12.81 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.09 6.195 14.35 12.81 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.26 6.195 8.52 12.81 ;
    END
  END WBL[0]
  PIN WBLB[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 98.58 6.195 98.84 12.81 ;
    END
  END WBLB[15]
  PIN WBLB[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 92.75 6.195 93.01 12.81 ;
    END
  END WBLB[14]
  PIN WBLB[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 86.92 6.195 87.18 12.81 ;
    END
  END WBLB[13]
  PIN WBLB[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.32 6.195 80.58 12.81 ;
    END
  END WBLB[12]
  PIN WBLB[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.49 6.195 74.75 12.81 ;
    END
  END WBLB[11]
  PIN WBLB[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.66 6.195 68.92 12.81 ;
    END
  END WBLB[10]
  PIN WBLB[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.83 6.195 63.09 12.81 ;
    END
  END WBLB[9]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.23 6.195 56.49 12.81 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 50.4 6.195 50.66 12.81 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.57 6.195 44.83 12.81 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.74 6.195 39 12.81 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.91 6.195 33.17 12.81 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 26.31 6.195 26.57 12.81 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.48 6.195 20.74 12.81 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.65 6.195 14.91 12.81 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.82 6.195 9.08 12.81 ;
    END
  END WBLB[0]
  PIN RBL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 101.78 6.195 102.04 12.81 ;
    END
  END RBL[15]
  PIN RBL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 95.95 6.195 96.21 12.81 ;
    END
  END RBL[14]
  PIN RBL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 90.12 6.195 90.38 12.81 ;
    END
  END RBL[13]
  PIN RBL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.52 6.195 83.78 12.81 ;
    END
  END RBL[12]
  PIN RBL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.69 6.195 77.95 12.81 ;
    END
  END RBL[11]
  PIN RBL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 71.86 6.195 72.12 12.81 ;
    END
  END RBL[10]
  PIN RBL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.03 6.195 66.29 12.81 ;
    END
  END RBL[9]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.43 6.195 59.69 12.81 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.6 6.195 53.86 12.81 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.77 6.195 48.03 12.81 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.94 6.195 42.2 12.81 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.11 6.195 36.37 12.81 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.51 6.195 29.77 12.81 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.68 6.195 23.94 12.81 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.85 6.195 18.11 12.81 ;
    END
  END RBL[1]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.02 6.195 12.28 12.81 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.46 116.91 12.57 117.14 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 60.095 6.175 60.355 120.375 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 119.26 -0.01 119.52 114.19 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 131.32 121.405 ;
      LAYER met1 ;
        RECT -1.04 -1.04 6.46 117.28 ;
        RECT 6.46 -1.04 12.57 8.495 ;
        RECT 12.57 -1.04 131.32 121.405 ;
        RECT 6.46 9.375 12.57 9.975 ;
        RECT 6.46 11.945 12.57 13.395 ;
        RECT 6.46 15.365 12.57 15.965 ;
        RECT 6.46 16.845 12.57 21.165 ;
        RECT 6.46 22.045 12.57 22.645 ;
        RECT 6.46 24.615 12.57 26.065 ;
        RECT 6.46 28.035 12.57 28.635 ;
        RECT 6.46 29.515 12.57 33.835 ;
        RECT 6.46 34.715 12.57 35.315 ;
        RECT 6.46 37.285 12.57 38.735 ;
        RECT 6.46 40.705 12.57 41.305 ;
        RECT 6.46 42.185 12.57 46.505 ;
        RECT 6.46 47.385 12.57 47.985 ;
        RECT 6.46 49.955 12.57 51.405 ;
        RECT 6.46 53.375 12.57 53.975 ;
        RECT 6.46 54.855 12.57 59.175 ;
        RECT 6.46 60.055 12.57 60.655 ;
        RECT 6.46 62.625 12.57 64.075 ;
        RECT 6.46 66.045 12.57 66.645 ;
        RECT 6.46 67.525 12.57 71.845 ;
        RECT 6.46 72.725 12.57 73.325 ;
        RECT 6.46 75.295 12.57 76.745 ;
        RECT 6.46 78.715 12.57 79.315 ;
        RECT 6.46 80.195 12.57 84.515 ;
        RECT 6.46 85.395 12.57 85.995 ;
        RECT 6.46 87.965 12.57 89.415 ;
        RECT 6.46 91.385 12.57 91.985 ;
        RECT 6.46 92.865 12.57 97.185 ;
        RECT 6.46 98.065 12.57 98.665 ;
        RECT 6.46 100.635 12.57 102.085 ;
        RECT 6.46 104.055 12.57 104.655 ;
        RECT 6.46 105.535 12.57 116.77 ;
        RECT -1.04 117.28 12.57 121.405 ;
      LAYER met2 ;
        RECT -1.04 -1.04 131.32 -0.15 ;
        RECT -1.04 -0.15 119.12 6.035 ;
        RECT 119.66 -0.15 131.32 114.33 ;
        RECT -1.04 6.035 59.83 6.195 ;
        RECT 59.83 6.035 59.955 12.81 ;
        RECT 60.495 6.035 119.12 6.195 ;
        RECT -1.04 6.195 8.12 8.495 ;
        RECT 8.66 6.195 8.68 8.495 ;
        RECT 9.22 6.195 11.88 8.495 ;
        RECT 12.42 6.195 13.95 8.495 ;
        RECT 14.49 6.195 14.51 12.81 ;
        RECT 15.05 6.195 17.71 12.81 ;
        RECT 18.25 6.195 19.78 12.81 ;
        RECT 20.32 6.195 20.34 12.81 ;
        RECT 20.88 6.195 23.54 12.81 ;
        RECT 24.08 6.195 25.61 12.81 ;
        RECT 26.15 6.195 26.17 12.81 ;
        RECT 26.71 6.195 29.37 12.81 ;
        RECT 29.91 6.195 32.21 12.81 ;
        RECT 32.75 6.195 32.77 12.81 ;
        RECT 33.31 6.195 35.97 12.81 ;
        RECT 36.51 6.195 38.04 12.81 ;
        RECT 38.58 6.195 38.6 12.81 ;
        RECT 39.14 6.195 41.8 12.81 ;
        RECT 42.34 6.195 43.87 12.81 ;
        RECT 44.41 6.195 44.43 12.81 ;
        RECT 44.97 6.195 47.63 12.81 ;
        RECT 48.17 6.195 49.7 12.81 ;
        RECT 50.24 6.195 50.26 12.81 ;
        RECT 50.8 6.195 53.46 12.81 ;
        RECT 54 6.195 55.53 12.81 ;
        RECT 56.07 6.195 56.09 12.81 ;
        RECT 56.63 6.195 59.29 12.81 ;
        RECT 60.495 6.195 62.13 12.81 ;
        RECT 62.67 6.195 62.69 12.81 ;
        RECT 63.23 6.195 65.89 12.81 ;
        RECT 66.43 6.195 67.96 12.81 ;
        RECT 68.5 6.195 68.52 12.81 ;
        RECT 69.06 6.195 71.72 12.81 ;
        RECT 72.26 6.195 73.79 12.81 ;
        RECT 74.33 6.195 74.35 12.81 ;
        RECT 74.89 6.195 77.55 12.81 ;
        RECT 78.09 6.195 79.62 12.81 ;
        RECT 80.16 6.195 80.18 12.81 ;
        RECT 80.72 6.195 83.38 12.81 ;
        RECT 83.92 6.195 86.22 12.81 ;
        RECT 86.76 6.195 86.78 12.81 ;
        RECT 87.32 6.195 89.98 12.81 ;
        RECT 90.52 6.195 92.05 12.81 ;
        RECT 92.59 6.195 92.61 12.81 ;
        RECT 93.15 6.195 95.81 12.81 ;
        RECT 96.35 6.195 97.88 12.81 ;
        RECT 98.42 6.195 98.44 12.81 ;
        RECT 98.98 6.195 101.64 12.81 ;
        RECT 102.18 6.195 119.12 114.33 ;
        RECT -1.04 8.495 6.46 11.945 ;
        RECT 12.71 8.495 13.95 11.945 ;
        RECT 6.46 9.375 8.12 9.975 ;
        RECT 8.66 9.375 8.68 9.975 ;
        RECT 9.22 9.375 11.88 9.975 ;
        RECT 12.42 9.375 12.71 9.975 ;
        RECT -1.04 11.945 8.12 12.81 ;
        RECT 8.66 11.945 8.68 12.81 ;
        RECT 9.22 11.945 11.88 12.81 ;
        RECT 12.42 11.945 13.95 12.81 ;
        RECT -1.04 12.81 59.955 13.395 ;
        RECT 60.495 12.81 102.18 114.33 ;
        RECT -1.04 13.395 6.46 15.365 ;
        RECT 12.71 13.395 59.955 117.28 ;
        RECT -1.04 15.365 12.71 15.965 ;
        RECT -1.04 15.965 6.46 16.845 ;
        RECT -1.04 16.845 12.71 21.165 ;
        RECT -1.04 21.165 6.46 22.045 ;
        RECT -1.04 22.045 12.71 22.645 ;
        RECT -1.04 22.645 6.46 24.615 ;
        RECT -1.04 24.615 12.71 26.065 ;
        RECT -1.04 26.065 6.46 28.035 ;
        RECT -1.04 28.035 12.71 28.635 ;
        RECT -1.04 28.635 6.46 29.515 ;
        RECT -1.04 29.515 12.71 33.835 ;
        RECT -1.04 33.835 6.46 34.715 ;
        RECT -1.04 34.715 12.71 35.315 ;
        RECT -1.04 35.315 6.46 37.285 ;
        RECT -1.04 37.285 12.71 38.735 ;
        RECT -1.04 38.735 6.46 40.705 ;
        RECT -1.04 40.705 12.71 41.305 ;
        RECT -1.04 41.305 6.46 42.185 ;
        RECT -1.04 42.185 12.71 46.505 ;
        RECT -1.04 46.505 6.46 47.385 ;
        RECT -1.04 47.385 12.71 47.985 ;
        RECT -1.04 47.985 6.46 49.955 ;
        RECT -1.04 49.955 12.71 51.405 ;
        RECT -1.04 51.405 6.46 53.375 ;
        RECT -1.04 53.375 12.71 53.975 ;
        RECT -1.04 53.975 6.46 54.855 ;
        RECT -1.04 54.855 12.71 59.175 ;
        RECT -1.04 59.175 6.46 60.055 ;
        RECT -1.04 60.055 12.71 60.655 ;
        RECT -1.04 60.655 6.46 62.625 ;
        RECT -1.04 62.625 12.71 64.075 ;
        RECT -1.04 64.075 6.46 66.045 ;
        RECT -1.04 66.045 12.71 66.645 ;
        RECT -1.04 66.645 6.46 67.525 ;
        RECT -1.04 67.525 12.71 71.845 ;
        RECT -1.04 71.845 6.46 72.725 ;
        RECT -1.04 72.725 12.71 73.325 ;
        RECT -1.04 73.325 6.46 75.295 ;
        RECT -1.04 75.295 12.71 76.745 ;
        RECT -1.04 76.745 6.46 78.715 ;
        RECT -1.04 78.715 12.71 79.315 ;
        RECT -1.04 79.315 6.46 80.195 ;
        RECT -1.04 80.195 12.71 84.515 ;
        RECT -1.04 84.515 6.46 85.395 ;
        RECT -1.04 85.395 12.71 85.995 ;
        RECT -1.04 85.995 6.46 87.965 ;
        RECT -1.04 87.965 12.71 89.415 ;
        RECT -1.04 89.415 6.46 91.385 ;
        RECT -1.04 91.385 12.71 91.985 ;
        RECT -1.04 91.985 6.46 92.865 ;
        RECT -1.04 92.865 12.71 97.185 ;
        RECT -1.04 97.185 6.46 98.065 ;
        RECT -1.04 98.065 12.71 98.665 ;
        RECT -1.04 98.665 6.46 100.635 ;
        RECT -1.04 100.635 12.71 102.085 ;
        RECT -1.04 102.085 6.46 104.055 ;
        RECT -1.04 104.055 12.71 104.655 ;
        RECT -1.04 104.655 6.46 105.535 ;
        RECT -1.04 105.535 12.71 116.77 ;
        RECT 60.495 114.33 131.32 120.515 ;
        RECT -1.04 116.77 6.32 117.28 ;
        RECT -1.04 117.28 59.955 120.515 ;
        RECT -1.04 120.515 131.32 121.405 ;
        RECT 8.26 13.395 8.52 15.365 ;
        RECT 8.82 13.395 9.08 15.365 ;
        RECT 12.02 13.395 12.28 15.365 ;
        RECT 8.26 15.965 8.52 16.845 ;
        RECT 8.82 15.965 9.08 16.845 ;
        RECT 12.02 15.965 12.28 16.845 ;
        RECT 8.26 21.165 8.52 22.045 ;
        RECT 8.82 21.165 9.08 22.045 ;
        RECT 12.02 21.165 12.28 22.045 ;
        RECT 8.26 22.645 8.52 24.615 ;
        RECT 8.82 22.645 9.08 24.615 ;
        RECT 12.02 22.645 12.28 24.615 ;
        RECT 8.26 26.065 8.52 28.035 ;
        RECT 8.82 26.065 9.08 28.035 ;
        RECT 12.02 26.065 12.28 28.035 ;
        RECT 8.26 28.635 8.52 29.515 ;
        RECT 8.82 28.635 9.08 29.515 ;
        RECT 12.02 28.635 12.28 29.515 ;
        RECT 8.26 33.835 8.52 34.715 ;
        RECT 8.82 33.835 9.08 34.715 ;
        RECT 12.02 33.835 12.28 34.715 ;
        RECT 8.26 35.315 8.52 37.285 ;
        RECT 8.82 35.315 9.08 37.285 ;
        RECT 12.02 35.315 12.28 37.285 ;
        RECT 8.26 38.735 8.52 40.705 ;
        RECT 8.82 38.735 9.08 40.705 ;
        RECT 12.02 38.735 12.28 40.705 ;
        RECT 8.26 41.305 8.52 42.185 ;
        RECT 8.82 41.305 9.08 42.185 ;
        RECT 12.02 41.305 12.28 42.185 ;
        RECT 8.26 46.505 8.52 47.385 ;
        RECT 8.82 46.505 9.08 47.385 ;
        RECT 12.02 46.505 12.28 47.385 ;
        RECT 8.26 47.985 8.52 49.955 ;
        RECT 8.82 47.985 9.08 49.955 ;
        RECT 12.02 47.985 12.28 49.955 ;
        RECT 8.26 51.405 8.52 53.375 ;
        RECT 8.82 51.405 9.08 53.375 ;
        RECT 12.02 51.405 12.28 53.375 ;
        RECT 8.26 53.975 8.52 54.855 ;
        RECT 8.82 53.975 9.08 54.855 ;
        RECT 12.02 53.975 12.28 54.855 ;
        RECT 8.26 59.175 8.52 60.055 ;
        RECT 8.82 59.175 9.08 60.055 ;
        RECT 12.02 59.175 12.28 60.055 ;
        RECT 8.26 60.655 8.52 62.625 ;
        RECT 8.82 60.655 9.08 62.625 ;
        RECT 12.02 60.655 12.28 62.625 ;
        RECT 8.26 64.075 8.52 66.045 ;
        RECT 8.82 64.075 9.08 66.045 ;
        RECT 12.02 64.075 12.28 66.045 ;
        RECT 8.26 66.645 8.52 67.525 ;
        RECT 8.82 66.645 9.08 67.525 ;
        RECT 12.02 66.645 12.28 67.525 ;
        RECT 8.26 71.845 8.52 72.725 ;
        RECT 8.82 71.845 9.08 72.725 ;
        RECT 12.02 71.845 12.28 72.725 ;
        RECT 8.26 73.325 8.52 75.295 ;
        RECT 8.82 73.325 9.08 75.295 ;
        RECT 12.02 73.325 12.28 75.295 ;
        RECT 8.26 76.745 8.52 78.715 ;
        RECT 8.82 76.745 9.08 78.715 ;
        RECT 12.02 76.745 12.28 78.715 ;
        RECT 8.26 79.315 8.52 80.195 ;
        RECT 8.82 79.315 9.08 80.195 ;
        RECT 12.02 79.315 12.28 80.195 ;
        RECT 8.26 84.515 8.52 85.395 ;
        RECT 8.82 84.515 9.08 85.395 ;
        RECT 12.02 84.515 12.28 85.395 ;
        RECT 8.26 85.995 8.52 87.965 ;
        RECT 8.82 85.995 9.08 87.965 ;
        RECT 12.02 85.995 12.28 87.965 ;
        RECT 8.26 89.415 8.52 91.385 ;
        RECT 8.82 89.415 9.08 91.385 ;
        RECT 12.02 89.415 12.28 91.385 ;
        RECT 8.26 91.985 8.52 92.865 ;
        RECT 8.82 91.985 9.08 92.865 ;
        RECT 12.02 91.985 12.28 92.865 ;
        RECT 8.26 97.185 8.52 98.065 ;
        RECT 8.82 97.185 9.08 98.065 ;
        RECT 12.02 97.185 12.28 98.065 ;
        RECT 8.26 98.665 8.52 100.635 ;
        RECT 8.82 98.665 9.08 100.635 ;
        RECT 12.02 98.665 12.28 100.635 ;
        RECT 8.26 102.085 8.52 104.055 ;
        RECT 8.82 102.085 9.08 104.055 ;
        RECT 12.02 102.085 12.28 104.055 ;
        RECT 8.26 104.655 8.52 105.535 ;
        RECT 8.82 104.655 9.08 105.535 ;
        RECT 12.02 104.655 12.28 105.535 ;
        RECT 6.32 116.77 6.45 117.28 ;
        RECT 12.02 116.77 12.28 117.28 ;
  END
END sram8t_vcg_array_16x16

END LIBRARY
