# sram8t_array_13x9, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_13x9
  CLASS BLOCK ;
  FOREIGN sram8t_array_13x9 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 80.19 BY 54.42 ;
  SYMMETRY X Y ;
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
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.845 3.07 66.045 6.77 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.175 3.07 59.375 6.77 ;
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
        RECT 31.275 3.07 31.475 6.77 ;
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
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.355 3.07 66.555 6.77 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 59.685 3.07 59.885 6.77 ;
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
        RECT 31.785 3.07 31.985 6.77 ;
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
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 70.005 3.07 70.205 6.77 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.335 3.07 63.535 6.77 ;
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
        RECT 35.435 3.07 35.635 6.77 ;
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
        RECT 7.68 50.8 14.77 51 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 56.31 3.135 56.51 49.345 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.21 0 78.46 0.335 ;
        RECT 5.93 0.335 6.13 0.545 ;
        RECT 12.6 0.335 12.8 0.545 ;
        RECT 19.27 0.335 19.47 0.545 ;
        RECT 25.94 0.335 26.14 0.545 ;
        RECT 33.83 0.335 34.03 0.545 ;
        RECT 40.5 0.335 40.7 0.545 ;
        RECT 47.17 0.335 47.37 0.545 ;
        RECT 53.84 0.335 54.04 0.545 ;
        RECT 61.73 0.335 61.93 0.545 ;
        RECT 68.4 0.335 68.6 0.545 ;
        RECT 75.07 0.335 75.27 0.545 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 79.22 53.45 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 -0.21 51.21 ;
        RECT -0.21 -0.97 78.46 -0.21 ;
        RECT 78.46 -0.97 79.22 51.21 ;
        RECT -0.21 0.545 7.68 51.21 ;
        RECT 7.68 0.545 14.77 3.645 ;
        RECT 14.77 0.545 78.46 51.21 ;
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
        RECT 7.68 44.035 14.77 50.59 ;
        RECT -0.97 51.21 79.22 53.45 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 78.67 -0.21 ;
        RECT 78.67 -0.97 79.22 0.545 ;
        RECT -0.97 -0.21 -0.42 0.755 ;
        RECT -0.42 0.545 5.72 0.755 ;
        RECT 6.34 0.545 12.39 0.755 ;
        RECT 13.01 0.545 19.06 0.755 ;
        RECT 19.68 0.545 25.73 0.755 ;
        RECT 26.35 0.545 33.62 0.755 ;
        RECT 34.24 0.545 40.29 0.755 ;
        RECT 40.91 0.545 46.96 0.755 ;
        RECT 47.58 0.545 53.63 0.755 ;
        RECT 54.25 0.545 61.52 0.755 ;
        RECT 62.14 0.545 68.19 0.755 ;
        RECT 68.81 0.545 74.86 0.755 ;
        RECT 75.48 0.545 79.22 2.925 ;
        RECT -0.97 0.755 75.48 2.925 ;
        RECT -0.97 2.925 55.855 3.07 ;
        RECT 55.855 2.925 56.1 8.445 ;
        RECT 56.72 2.925 79.22 3.07 ;
        RECT -0.97 3.07 9.835 3.645 ;
        RECT 10.965 3.07 13.995 3.645 ;
        RECT 14.615 3.07 16.505 3.645 ;
        RECT 17.635 3.07 20.665 6.77 ;
        RECT 21.285 3.07 23.175 6.77 ;
        RECT 24.305 3.07 27.335 6.77 ;
        RECT 27.955 3.07 31.065 6.77 ;
        RECT 32.195 3.07 35.225 6.77 ;
        RECT 35.845 3.07 37.735 6.77 ;
        RECT 38.865 3.07 41.895 6.77 ;
        RECT 42.515 3.07 44.405 6.77 ;
        RECT 45.535 3.07 48.565 6.77 ;
        RECT 49.185 3.07 51.075 6.77 ;
        RECT 52.205 3.07 55.235 6.77 ;
        RECT 56.72 3.07 58.965 6.77 ;
        RECT 60.095 3.07 63.125 6.77 ;
        RECT 63.745 3.07 65.635 6.77 ;
        RECT 66.765 3.07 69.795 6.77 ;
        RECT 70.415 3.07 79.22 49.555 ;
        RECT -0.97 3.645 7.68 4.675 ;
        RECT 14.98 3.645 16.505 4.675 ;
        RECT -0.97 4.675 9.835 6.77 ;
        RECT 10.965 4.675 13.995 6.77 ;
        RECT 14.615 4.675 16.505 6.77 ;
        RECT -0.97 6.77 55.855 8.445 ;
        RECT 56.72 6.77 70.415 49.555 ;
        RECT -0.97 8.445 7.68 9.475 ;
        RECT 14.98 8.445 56.1 44.035 ;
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
        RECT -0.97 44.035 56.1 49.555 ;
        RECT -0.97 49.555 79.22 50.59 ;
        RECT -0.97 50.59 7.47 51.21 ;
        RECT 14.98 50.59 79.22 51.21 ;
        RECT -0.97 51.21 79.22 53.45 ;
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
        RECT 31.275 0 31.475 0.545 ;
        RECT 31.785 0 31.985 0.545 ;
        RECT 35.435 0 35.635 0.545 ;
        RECT 37.945 0 38.145 0.545 ;
        RECT 38.455 0 38.655 0.545 ;
        RECT 42.105 0 42.305 0.545 ;
        RECT 44.615 0 44.815 0.545 ;
        RECT 45.125 0 45.325 0.545 ;
        RECT 48.775 0 48.975 0.545 ;
        RECT 51.285 0 51.485 0.545 ;
        RECT 51.795 0 51.995 0.545 ;
        RECT 55.445 0 55.645 0.545 ;
        RECT 59.175 0 59.375 0.545 ;
        RECT 59.685 0 59.885 0.545 ;
        RECT 63.335 0 63.535 0.545 ;
        RECT 65.845 0 66.045 0.545 ;
        RECT 66.355 0 66.555 0.545 ;
        RECT 70.005 0 70.205 0.545 ;
        RECT 72.515 0 72.715 0.545 ;
        RECT 73.025 0 73.225 0.545 ;
        RECT 76.675 0 76.875 0.545 ;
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
        RECT 7.535 50.59 7.735 51.21 ;
        RECT 14.205 50.59 14.405 51.21 ;
  END
END sram8t_array_13x9

END LIBRARY
