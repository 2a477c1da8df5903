# sram8t_vcg_array_16x16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_array_16x16
  CLASS BLOCK ;
  FOREIGN sram8t_vcg_array_16x16 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 153.535 BY 71.67 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 61.205 14.77 61.405 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 56.035 14.77 56.235 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 53.865 14.77 54.065 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.695 14.77 48.895 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 46.525 14.77 46.725 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 41.355 14.77 41.555 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 39.185 14.77 39.385 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 34.015 14.77 34.215 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 31.845 14.77 32.045 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 26.675 14.77 26.875 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 24.505 14.77 24.705 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 19.335 14.77 19.535 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 17.165 14.77 17.365 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 11.995 14.77 12.195 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 9.825 14.77 10.025 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 4.655 14.77 4.855 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 61.615 14.77 61.815 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 55.625 14.77 55.825 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 54.275 14.77 54.475 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.285 14.77 48.485 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 46.935 14.77 47.135 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 40.945 14.77 41.145 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 39.595 14.77 39.795 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 33.605 14.77 33.805 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 32.255 14.77 32.455 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 26.265 14.77 26.465 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 24.915 14.77 25.115 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 18.925 14.77 19.125 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 17.575 14.77 17.775 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 11.585 14.77 11.785 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 10.235 14.77 10.435 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 4.245 14.77 4.445 ;
    END
  END RWL[0]
  PIN RGND[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 59.975 14.77 60.175 ;
    END
  END RGND[15]
  PIN RGND[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 57.265 14.77 57.465 ;
    END
  END RGND[14]
  PIN RGND[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 52.635 14.77 52.835 ;
    END
  END RGND[13]
  PIN RGND[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 49.925 14.77 50.125 ;
    END
  END RGND[12]
  PIN RGND[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 45.295 14.77 45.495 ;
    END
  END RGND[11]
  PIN RGND[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 42.585 14.77 42.785 ;
    END
  END RGND[10]
  PIN RGND[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 37.955 14.77 38.155 ;
    END
  END RGND[9]
  PIN RGND[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 35.245 14.77 35.445 ;
    END
  END RGND[8]
  PIN RGND[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 30.615 14.77 30.815 ;
    END
  END RGND[7]
  PIN RGND[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 27.905 14.77 28.105 ;
    END
  END RGND[6]
  PIN RGND[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 23.275 14.77 23.475 ;
    END
  END RGND[5]
  PIN RGND[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 20.565 14.77 20.765 ;
    END
  END RGND[4]
  PIN RGND[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 15.935 14.77 16.135 ;
    END
  END RGND[3]
  PIN RGND[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 13.225 14.77 13.425 ;
    END
  END RGND[2]
  PIN RGND[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 8.595 14.77 8.795 ;
    END
  END RGND[1]
  PIN RGND[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 5.885 14.77 6.085 ;
    END
  END RGND[0]
  PIN WBL[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 113.755 3.46 113.955 7.55 ;
    END
  END WBL[15]
  PIN WBL[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.085 3.46 107.285 7.55 ;
    END
  END WBL[14]
  PIN WBL[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.415 3.46 100.615 7.55 ;
    END
  END WBL[13]
  PIN WBL[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.525 3.46 92.725 7.55 ;
    END
  END WBL[12]
  PIN WBL[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.855 3.46 86.055 7.55 ;
    END
  END WBL[11]
  PIN WBL[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.185 3.46 79.385 7.55 ;
    END
  END WBL[10]
  PIN WBL[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.515 3.46 72.715 7.55 ;
    END
  END WBL[9]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.625 3.46 64.825 7.55 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.955 3.46 58.155 7.55 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.285 3.46 51.485 7.55 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.615 3.46 44.815 7.55 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.945 3.46 38.145 7.55 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.055 3.46 30.255 7.55 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.385 3.46 23.585 7.55 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.715 3.46 16.915 7.55 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.045 3.46 10.245 7.55 ;
    END
  END WBL[0]
  PIN WBLB[15]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 114.265 3.46 114.465 7.55 ;
    END
  END WBLB[15]
  PIN WBLB[14]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.595 3.46 107.795 7.55 ;
    END
  END WBLB[14]
  PIN WBLB[13]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.925 3.46 101.125 7.55 ;
    END
  END WBLB[13]
  PIN WBLB[12]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.035 3.46 93.235 7.55 ;
    END
  END WBLB[12]
  PIN WBLB[11]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 86.365 3.46 86.565 7.55 ;
    END
  END WBLB[11]
  PIN WBLB[10]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.695 3.46 79.895 7.55 ;
    END
  END WBLB[10]
  PIN WBLB[9]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 73.025 3.46 73.225 7.55 ;
    END
  END WBLB[9]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.135 3.46 65.335 7.55 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.465 3.46 58.665 7.55 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.795 3.46 51.995 7.55 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.125 3.46 45.325 7.55 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.455 3.46 38.655 7.55 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.565 3.46 30.765 7.55 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.895 3.46 24.095 7.55 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.225 3.46 17.425 7.55 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.555 3.46 10.755 7.55 ;
    END
  END WBLB[0]
  PIN RBL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 117.915 3.46 118.115 7.55 ;
    END
  END RBL[15]
  PIN RBL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.245 3.46 111.445 7.55 ;
    END
  END RBL[14]
  PIN RBL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 104.575 3.46 104.775 7.55 ;
    END
  END RBL[13]
  PIN RBL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 96.685 3.46 96.885 7.55 ;
    END
  END RBL[12]
  PIN RBL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.015 3.46 90.215 7.55 ;
    END
  END RBL[11]
  PIN RBL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.345 3.46 83.545 7.55 ;
    END
  END RBL[10]
  PIN RBL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 76.675 3.46 76.875 7.55 ;
    END
  END RBL[9]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 68.785 3.46 68.985 7.55 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.115 3.46 62.315 7.55 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.445 3.46 55.645 7.55 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.775 3.46 48.975 7.55 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.105 3.46 42.305 7.55 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.215 3.46 34.415 7.55 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.545 3.46 27.745 7.55 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.875 3.46 21.075 7.55 ;
    END
  END RBL[1]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.205 3.46 14.405 7.55 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.68 67.93 14.77 68.13 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 69.65 3.525 69.85 69.705 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 138.565 0.025 138.765 66.205 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 152.565 70.7 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 7.68 68.34 ;
        RECT 7.68 -0.97 14.77 4.035 ;
        RECT 14.77 -0.97 152.565 70.7 ;
        RECT 7.68 5.065 14.77 5.675 ;
        RECT 7.68 6.295 14.77 8.385 ;
        RECT 7.68 9.005 14.77 9.615 ;
        RECT 7.68 10.645 14.77 11.375 ;
        RECT 7.68 12.405 14.77 13.015 ;
        RECT 7.68 13.635 14.77 15.725 ;
        RECT 7.68 16.345 14.77 16.955 ;
        RECT 7.68 17.985 14.77 18.715 ;
        RECT 7.68 19.745 14.77 20.355 ;
        RECT 7.68 20.975 14.77 23.065 ;
        RECT 7.68 23.685 14.77 24.295 ;
        RECT 7.68 25.325 14.77 26.055 ;
        RECT 7.68 27.085 14.77 27.695 ;
        RECT 7.68 28.315 14.77 30.405 ;
        RECT 7.68 31.025 14.77 31.635 ;
        RECT 7.68 32.665 14.77 33.395 ;
        RECT 7.68 34.425 14.77 35.035 ;
        RECT 7.68 35.655 14.77 37.745 ;
        RECT 7.68 38.365 14.77 38.975 ;
        RECT 7.68 40.005 14.77 40.735 ;
        RECT 7.68 41.765 14.77 42.375 ;
        RECT 7.68 42.995 14.77 45.085 ;
        RECT 7.68 45.705 14.77 46.315 ;
        RECT 7.68 47.345 14.77 48.075 ;
        RECT 7.68 49.105 14.77 49.715 ;
        RECT 7.68 50.335 14.77 52.425 ;
        RECT 7.68 53.045 14.77 53.655 ;
        RECT 7.68 54.685 14.77 55.415 ;
        RECT 7.68 56.445 14.77 57.055 ;
        RECT 7.68 57.675 14.77 59.765 ;
        RECT 7.68 60.385 14.77 60.995 ;
        RECT 7.68 62.025 14.77 67.72 ;
        RECT -0.97 68.34 14.77 70.7 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 7.47 68.34 ;
        RECT 7.47 -0.97 7.68 67.72 ;
        RECT 7.68 -0.97 9.835 4.035 ;
        RECT 9.835 -0.97 14.615 3.46 ;
        RECT 14.615 -0.97 14.98 4.035 ;
        RECT 14.98 -0.97 16.505 68.34 ;
        RECT 16.505 -0.97 17.635 3.46 ;
        RECT 17.635 -0.97 20.665 7.55 ;
        RECT 20.665 -0.97 21.285 3.46 ;
        RECT 21.285 -0.97 23.175 7.55 ;
        RECT 23.175 -0.97 24.305 3.46 ;
        RECT 24.305 -0.97 27.335 7.55 ;
        RECT 27.335 -0.97 27.955 3.46 ;
        RECT 27.955 -0.97 29.845 7.55 ;
        RECT 29.845 -0.97 30.975 3.46 ;
        RECT 30.975 -0.97 34.005 7.55 ;
        RECT 34.005 -0.97 34.625 3.46 ;
        RECT 34.625 -0.97 37.735 7.55 ;
        RECT 37.735 -0.97 38.865 3.46 ;
        RECT 38.865 -0.97 41.895 7.55 ;
        RECT 41.895 -0.97 42.515 3.46 ;
        RECT 42.515 -0.97 44.405 7.55 ;
        RECT 44.405 -0.97 45.535 3.46 ;
        RECT 45.535 -0.97 48.565 7.55 ;
        RECT 48.565 -0.97 49.185 3.46 ;
        RECT 49.185 -0.97 51.075 7.55 ;
        RECT 51.075 -0.97 52.205 3.46 ;
        RECT 52.205 -0.97 55.235 7.55 ;
        RECT 55.235 -0.97 55.855 3.46 ;
        RECT 55.855 -0.97 57.745 7.55 ;
        RECT 57.745 -0.97 58.875 3.46 ;
        RECT 58.875 -0.97 61.905 7.55 ;
        RECT 61.905 -0.97 62.525 3.46 ;
        RECT 62.525 -0.97 64.415 7.55 ;
        RECT 64.415 -0.97 65.545 3.46 ;
        RECT 65.545 -0.97 68.575 7.55 ;
        RECT 68.575 -0.97 69.195 3.46 ;
        RECT 69.195 -0.97 69.44 69.915 ;
        RECT 69.44 -0.97 70.06 3.315 ;
        RECT 70.06 -0.97 72.305 69.915 ;
        RECT 72.305 -0.97 73.435 3.46 ;
        RECT 73.435 -0.97 76.465 7.55 ;
        RECT 76.465 -0.97 77.085 3.46 ;
        RECT 77.085 -0.97 78.975 7.55 ;
        RECT 78.975 -0.97 80.105 3.46 ;
        RECT 80.105 -0.97 83.135 7.55 ;
        RECT 83.135 -0.97 83.755 3.46 ;
        RECT 83.755 -0.97 85.645 7.55 ;
        RECT 85.645 -0.97 86.775 3.46 ;
        RECT 86.775 -0.97 89.805 7.55 ;
        RECT 89.805 -0.97 90.425 3.46 ;
        RECT 90.425 -0.97 92.315 7.55 ;
        RECT 92.315 -0.97 93.445 3.46 ;
        RECT 93.445 -0.97 96.475 7.55 ;
        RECT 96.475 -0.97 97.095 3.46 ;
        RECT 97.095 -0.97 100.205 7.55 ;
        RECT 100.205 -0.97 101.335 3.46 ;
        RECT 101.335 -0.97 104.365 7.55 ;
        RECT 104.365 -0.97 104.985 3.46 ;
        RECT 104.985 -0.97 106.875 7.55 ;
        RECT 106.875 -0.97 108.005 3.46 ;
        RECT 108.005 -0.97 111.035 7.55 ;
        RECT 111.035 -0.97 111.655 3.46 ;
        RECT 111.655 -0.97 113.545 7.55 ;
        RECT 113.545 -0.97 114.675 3.46 ;
        RECT 114.675 -0.97 117.705 7.55 ;
        RECT 117.705 -0.97 118.325 3.46 ;
        RECT 118.325 -0.97 138.355 66.415 ;
        RECT 138.355 -0.97 138.975 -0.185 ;
        RECT 138.975 -0.97 152.565 66.415 ;
        RECT 10.965 3.46 13.995 4.035 ;
        RECT 7.68 5.065 9.835 5.675 ;
        RECT 10.965 5.065 13.995 5.675 ;
        RECT 14.615 5.065 14.98 5.675 ;
        RECT 7.68 6.295 9.835 8.385 ;
        RECT 10.965 6.295 13.995 7.55 ;
        RECT 14.615 6.295 14.98 8.385 ;
        RECT 9.835 7.55 14.615 8.385 ;
        RECT 16.505 7.55 69.195 70.7 ;
        RECT 72.305 7.55 118.325 70.7 ;
        RECT 7.68 9.005 14.98 9.615 ;
        RECT 7.68 10.645 14.98 11.375 ;
        RECT 7.68 12.405 14.98 13.015 ;
        RECT 7.68 13.635 14.98 15.725 ;
        RECT 7.68 16.345 14.98 16.955 ;
        RECT 7.68 17.985 14.98 18.715 ;
        RECT 7.68 19.745 14.98 20.355 ;
        RECT 7.68 20.975 14.98 23.065 ;
        RECT 7.68 23.685 14.98 24.295 ;
        RECT 7.68 25.325 14.98 26.055 ;
        RECT 7.68 27.085 14.98 27.695 ;
        RECT 7.68 28.315 14.98 30.405 ;
        RECT 7.68 31.025 14.98 31.635 ;
        RECT 7.68 32.665 14.98 33.395 ;
        RECT 7.68 34.425 14.98 35.035 ;
        RECT 7.68 35.655 14.98 37.745 ;
        RECT 7.68 38.365 14.98 38.975 ;
        RECT 7.68 40.005 14.98 40.735 ;
        RECT 7.68 41.765 14.98 42.375 ;
        RECT 7.68 42.995 14.98 45.085 ;
        RECT 7.68 45.705 14.98 46.315 ;
        RECT 7.68 47.345 14.98 48.075 ;
        RECT 7.68 49.105 14.98 49.715 ;
        RECT 7.68 50.335 14.98 52.425 ;
        RECT 7.68 53.045 14.98 53.655 ;
        RECT 7.68 54.685 14.98 55.415 ;
        RECT 7.68 56.445 14.98 57.055 ;
        RECT 7.68 57.675 14.98 59.765 ;
        RECT 7.68 60.385 14.98 60.995 ;
        RECT 7.68 62.025 14.98 67.72 ;
        RECT 118.325 66.415 152.565 70.7 ;
        RECT -0.97 68.34 16.505 70.7 ;
        RECT 69.195 69.915 72.305 70.7 ;
        RECT 7.68 4.035 7.735 5.065 ;
        RECT 7.68 5.675 7.735 6.295 ;
        RECT 7.68 8.385 7.735 9.005 ;
        RECT 10.045 8.385 10.245 9.005 ;
        RECT 10.555 8.385 10.755 9.005 ;
        RECT 14.205 8.385 14.405 9.005 ;
        RECT 7.68 9.615 7.735 10.645 ;
        RECT 10.045 9.615 10.245 10.645 ;
        RECT 10.555 9.615 10.755 10.645 ;
        RECT 14.205 9.615 14.405 10.645 ;
        RECT 7.68 11.375 7.735 12.405 ;
        RECT 10.045 11.375 10.245 12.405 ;
        RECT 10.555 11.375 10.755 12.405 ;
        RECT 14.205 11.375 14.405 12.405 ;
        RECT 7.68 13.015 7.735 13.635 ;
        RECT 10.045 13.015 10.245 13.635 ;
        RECT 10.555 13.015 10.755 13.635 ;
        RECT 14.205 13.015 14.405 13.635 ;
        RECT 7.68 15.725 7.735 16.345 ;
        RECT 10.045 15.725 10.245 16.345 ;
        RECT 10.555 15.725 10.755 16.345 ;
        RECT 14.205 15.725 14.405 16.345 ;
        RECT 7.68 16.955 7.735 17.985 ;
        RECT 10.045 16.955 10.245 17.985 ;
        RECT 10.555 16.955 10.755 17.985 ;
        RECT 14.205 16.955 14.405 17.985 ;
        RECT 7.68 18.715 7.735 19.745 ;
        RECT 10.045 18.715 10.245 19.745 ;
        RECT 10.555 18.715 10.755 19.745 ;
        RECT 14.205 18.715 14.405 19.745 ;
        RECT 7.68 20.355 7.735 20.975 ;
        RECT 10.045 20.355 10.245 20.975 ;
        RECT 10.555 20.355 10.755 20.975 ;
        RECT 14.205 20.355 14.405 20.975 ;
        RECT 7.68 23.065 7.735 23.685 ;
        RECT 10.045 23.065 10.245 23.685 ;
        RECT 10.555 23.065 10.755 23.685 ;
        RECT 14.205 23.065 14.405 23.685 ;
        RECT 7.68 24.295 7.735 25.325 ;
        RECT 10.045 24.295 10.245 25.325 ;
        RECT 10.555 24.295 10.755 25.325 ;
        RECT 14.205 24.295 14.405 25.325 ;
        RECT 7.68 26.055 7.735 27.085 ;
        RECT 10.045 26.055 10.245 27.085 ;
        RECT 10.555 26.055 10.755 27.085 ;
        RECT 14.205 26.055 14.405 27.085 ;
        RECT 7.68 27.695 7.735 28.315 ;
        RECT 10.045 27.695 10.245 28.315 ;
        RECT 10.555 27.695 10.755 28.315 ;
        RECT 14.205 27.695 14.405 28.315 ;
        RECT 7.68 30.405 7.735 31.025 ;
        RECT 10.045 30.405 10.245 31.025 ;
        RECT 10.555 30.405 10.755 31.025 ;
        RECT 14.205 30.405 14.405 31.025 ;
        RECT 7.68 31.635 7.735 32.665 ;
        RECT 10.045 31.635 10.245 32.665 ;
        RECT 10.555 31.635 10.755 32.665 ;
        RECT 14.205 31.635 14.405 32.665 ;
        RECT 7.68 33.395 7.735 34.425 ;
        RECT 10.045 33.395 10.245 34.425 ;
        RECT 10.555 33.395 10.755 34.425 ;
        RECT 14.205 33.395 14.405 34.425 ;
        RECT 7.68 35.035 7.735 35.655 ;
        RECT 10.045 35.035 10.245 35.655 ;
        RECT 10.555 35.035 10.755 35.655 ;
        RECT 14.205 35.035 14.405 35.655 ;
        RECT 7.68 37.745 7.735 38.365 ;
        RECT 10.045 37.745 10.245 38.365 ;
        RECT 10.555 37.745 10.755 38.365 ;
        RECT 14.205 37.745 14.405 38.365 ;
        RECT 7.68 38.975 7.735 40.005 ;
        RECT 10.045 38.975 10.245 40.005 ;
        RECT 10.555 38.975 10.755 40.005 ;
        RECT 14.205 38.975 14.405 40.005 ;
        RECT 7.68 40.735 7.735 41.765 ;
        RECT 10.045 40.735 10.245 41.765 ;
        RECT 10.555 40.735 10.755 41.765 ;
        RECT 14.205 40.735 14.405 41.765 ;
        RECT 7.68 42.375 7.735 42.995 ;
        RECT 10.045 42.375 10.245 42.995 ;
        RECT 10.555 42.375 10.755 42.995 ;
        RECT 14.205 42.375 14.405 42.995 ;
        RECT 7.68 45.085 7.735 45.705 ;
        RECT 10.045 45.085 10.245 45.705 ;
        RECT 10.555 45.085 10.755 45.705 ;
        RECT 14.205 45.085 14.405 45.705 ;
        RECT 7.68 46.315 7.735 47.345 ;
        RECT 10.045 46.315 10.245 47.345 ;
        RECT 10.555 46.315 10.755 47.345 ;
        RECT 14.205 46.315 14.405 47.345 ;
        RECT 7.68 48.075 7.735 49.105 ;
        RECT 10.045 48.075 10.245 49.105 ;
        RECT 10.555 48.075 10.755 49.105 ;
        RECT 14.205 48.075 14.405 49.105 ;
        RECT 7.68 49.715 7.735 50.335 ;
        RECT 10.045 49.715 10.245 50.335 ;
        RECT 10.555 49.715 10.755 50.335 ;
        RECT 14.205 49.715 14.405 50.335 ;
        RECT 7.68 52.425 7.735 53.045 ;
        RECT 10.045 52.425 10.245 53.045 ;
        RECT 10.555 52.425 10.755 53.045 ;
        RECT 14.205 52.425 14.405 53.045 ;
        RECT 7.68 53.655 7.735 54.685 ;
        RECT 10.045 53.655 10.245 54.685 ;
        RECT 10.555 53.655 10.755 54.685 ;
        RECT 14.205 53.655 14.405 54.685 ;
        RECT 7.68 55.415 7.735 56.445 ;
        RECT 10.045 55.415 10.245 56.445 ;
        RECT 10.555 55.415 10.755 56.445 ;
        RECT 14.205 55.415 14.405 56.445 ;
        RECT 7.68 57.055 7.735 57.675 ;
        RECT 10.045 57.055 10.245 57.675 ;
        RECT 10.555 57.055 10.755 57.675 ;
        RECT 14.205 57.055 14.405 57.675 ;
        RECT 7.68 59.765 7.735 60.385 ;
        RECT 10.045 59.765 10.245 60.385 ;
        RECT 10.555 59.765 10.755 60.385 ;
        RECT 14.205 59.765 14.405 60.385 ;
        RECT 7.68 60.995 7.735 62.025 ;
        RECT 10.045 60.995 10.245 62.025 ;
        RECT 10.555 60.995 10.755 62.025 ;
        RECT 14.205 60.995 14.405 62.025 ;
        RECT 7.535 67.72 7.735 68.34 ;
        RECT 14.205 67.72 14.405 68.34 ;
  END
END sram8t_vcg_array_16x16

END LIBRARY
