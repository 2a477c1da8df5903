# sram8t_array_13x9, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_array_13x9
  CLASS BLOCK ;
  FOREIGN sram8t_array_13x9 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 84.59 BY 54.42 ;
  SYMMETRY X Y ;
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 43.625 15.57 43.825 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 41.455 15.57 41.655 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 37.065 15.57 37.265 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 34.895 15.57 35.095 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 30.505 15.57 30.705 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 28.335 15.57 28.535 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 23.945 15.57 24.145 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 21.775 15.57 21.975 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 17.385 15.57 17.585 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 15.215 15.57 15.415 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 10.825 15.57 11.025 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 8.655 15.57 8.855 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 4.265 15.57 4.465 ;
    END
  END WWL[0]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 43.215 15.57 43.415 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 41.865 15.57 42.065 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 36.655 15.57 36.855 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 35.305 15.57 35.505 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 30.095 15.57 30.295 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 28.745 15.57 28.945 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 23.535 15.57 23.735 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 22.185 15.57 22.385 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 16.975 15.57 17.175 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 15.625 15.57 15.825 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 10.415 15.57 10.615 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 9.065 15.57 9.265 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 3.855 15.57 4.055 ;
    END
  END RWL[0]
  PIN WBL[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 69.645 3.07 69.845 6.77 ;
    END
  END WBL[8]
  PIN WBL[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.575 3.07 62.775 6.77 ;
    END
  END WBL[7]
  PIN WBL[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.285 3.07 54.485 6.77 ;
    END
  END WBL[6]
  PIN WBL[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.215 3.07 47.415 6.77 ;
    END
  END WBL[5]
  PIN WBL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.145 3.07 40.345 6.77 ;
    END
  END WBL[4]
  PIN WBL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.075 3.07 33.275 6.77 ;
    END
  END WBL[3]
  PIN WBL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.785 3.07 24.985 6.77 ;
    END
  END WBL[2]
  PIN WBL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.715 3.07 17.915 6.77 ;
    END
  END WBL[1]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.645 3.07 10.845 6.77 ;
    END
  END WBL[0]
  PIN WBLB[8]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 70.155 3.07 70.355 6.77 ;
    END
  END WBLB[8]
  PIN WBLB[7]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.085 3.07 63.285 6.77 ;
    END
  END WBLB[7]
  PIN WBLB[6]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.795 3.07 54.995 6.77 ;
    END
  END WBLB[6]
  PIN WBLB[5]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.725 3.07 47.925 6.77 ;
    END
  END WBLB[5]
  PIN WBLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.655 3.07 40.855 6.77 ;
    END
  END WBLB[4]
  PIN WBLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.585 3.07 33.785 6.77 ;
    END
  END WBLB[3]
  PIN WBLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.295 3.07 25.495 6.77 ;
    END
  END WBLB[2]
  PIN WBLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.225 3.07 18.425 6.77 ;
    END
  END WBLB[1]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.155 3.07 11.355 6.77 ;
    END
  END WBLB[0]
  PIN RBL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.005 3.07 74.205 6.77 ;
    END
  END RBL[8]
  PIN RBL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.935 3.07 67.135 6.77 ;
    END
  END RBL[7]
  PIN RBL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.645 3.07 58.845 6.77 ;
    END
  END RBL[6]
  PIN RBL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.575 3.07 51.775 6.77 ;
    END
  END RBL[5]
  PIN RBL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.505 3.07 44.705 6.77 ;
    END
  END RBL[4]
  PIN RBL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.435 3.07 37.635 6.77 ;
    END
  END RBL[3]
  PIN RBL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.145 3.07 29.345 6.77 ;
    END
  END RBL[2]
  PIN RBL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.075 3.07 22.275 6.77 ;
    END
  END RBL[1]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.005 3.07 15.205 6.77 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.08 50.8 15.57 51 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 59.51 3.135 59.71 49.345 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.21 0 82.86 0.335 ;
        RECT 6.16 0.335 6.36 0.545 ;
        RECT 13.23 0.335 13.43 0.545 ;
        RECT 20.3 0.335 20.5 0.545 ;
        RECT 27.37 0.335 27.57 0.545 ;
        RECT 35.66 0.335 35.86 0.545 ;
        RECT 42.73 0.335 42.93 0.545 ;
        RECT 49.8 0.335 50 0.545 ;
        RECT 56.87 0.335 57.07 0.545 ;
        RECT 65.16 0.335 65.36 0.545 ;
        RECT 72.23 0.335 72.43 0.545 ;
        RECT 79.3 0.335 79.5 0.545 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 83.62 53.45 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 -0.21 51.21 ;
        RECT -0.21 -0.97 82.86 -0.21 ;
        RECT 82.86 -0.97 83.62 51.21 ;
        RECT -0.21 0.545 8.08 51.21 ;
        RECT 8.08 0.545 15.57 3.645 ;
        RECT 15.57 0.545 82.86 51.21 ;
        RECT 8.08 4.675 15.57 8.445 ;
        RECT 8.08 9.475 15.57 10.205 ;
        RECT 8.08 11.235 15.57 15.005 ;
        RECT 8.08 16.035 15.57 16.765 ;
        RECT 8.08 17.795 15.57 21.565 ;
        RECT 8.08 22.595 15.57 23.325 ;
        RECT 8.08 24.355 15.57 28.125 ;
        RECT 8.08 29.155 15.57 29.885 ;
        RECT 8.08 30.915 15.57 34.685 ;
        RECT 8.08 35.715 15.57 36.445 ;
        RECT 8.08 37.475 15.57 41.245 ;
        RECT 8.08 42.275 15.57 43.005 ;
        RECT 8.08 44.035 15.57 50.59 ;
        RECT -0.97 51.21 83.62 53.45 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 83.07 -0.21 ;
        RECT 83.07 -0.97 83.62 0.545 ;
        RECT -0.97 -0.21 -0.42 0.755 ;
        RECT -0.42 0.545 5.95 0.755 ;
        RECT 6.57 0.545 13.02 0.755 ;
        RECT 13.64 0.545 20.09 0.755 ;
        RECT 20.71 0.545 27.16 0.755 ;
        RECT 27.78 0.545 35.45 0.755 ;
        RECT 36.07 0.545 42.52 0.755 ;
        RECT 43.14 0.545 49.59 0.755 ;
        RECT 50.21 0.545 56.66 0.755 ;
        RECT 57.28 0.545 64.95 0.755 ;
        RECT 65.57 0.545 72.02 0.755 ;
        RECT 72.64 0.545 79.09 0.755 ;
        RECT 79.71 0.545 83.62 2.925 ;
        RECT -0.97 0.755 79.71 2.925 ;
        RECT -0.97 2.925 59.055 3.07 ;
        RECT 59.055 2.925 59.3 8.445 ;
        RECT 59.92 2.925 83.62 3.07 ;
        RECT -0.97 3.07 10.435 3.645 ;
        RECT 11.565 3.07 14.795 3.645 ;
        RECT 15.415 3.07 17.505 3.645 ;
        RECT 18.635 3.07 21.865 6.77 ;
        RECT 22.485 3.07 24.575 6.77 ;
        RECT 25.705 3.07 28.935 6.77 ;
        RECT 29.555 3.07 32.865 6.77 ;
        RECT 33.995 3.07 37.225 6.77 ;
        RECT 37.845 3.07 39.935 6.77 ;
        RECT 41.065 3.07 44.295 6.77 ;
        RECT 44.915 3.07 47.005 6.77 ;
        RECT 48.135 3.07 51.365 6.77 ;
        RECT 51.985 3.07 54.075 6.77 ;
        RECT 55.205 3.07 58.435 6.77 ;
        RECT 59.92 3.07 62.365 6.77 ;
        RECT 63.495 3.07 66.725 6.77 ;
        RECT 67.345 3.07 69.435 6.77 ;
        RECT 70.565 3.07 73.795 6.77 ;
        RECT 74.415 3.07 83.62 49.555 ;
        RECT -0.97 3.645 8.08 4.675 ;
        RECT 15.78 3.645 17.505 4.675 ;
        RECT -0.97 4.675 10.435 6.77 ;
        RECT 11.565 4.675 14.795 6.77 ;
        RECT 15.415 4.675 17.505 6.77 ;
        RECT -0.97 6.77 59.055 8.445 ;
        RECT 59.92 6.77 74.415 49.555 ;
        RECT -0.97 8.445 8.08 9.475 ;
        RECT 15.78 8.445 59.3 44.035 ;
        RECT -0.97 9.475 15.78 10.205 ;
        RECT -0.97 10.205 8.08 11.235 ;
        RECT -0.97 11.235 15.78 15.005 ;
        RECT -0.97 15.005 8.08 16.035 ;
        RECT -0.97 16.035 15.78 16.765 ;
        RECT -0.97 16.765 8.08 17.795 ;
        RECT -0.97 17.795 15.78 21.565 ;
        RECT -0.97 21.565 8.08 22.595 ;
        RECT -0.97 22.595 15.78 23.325 ;
        RECT -0.97 23.325 8.08 24.355 ;
        RECT -0.97 24.355 15.78 28.125 ;
        RECT -0.97 28.125 8.08 29.155 ;
        RECT -0.97 29.155 15.78 29.885 ;
        RECT -0.97 29.885 8.08 30.915 ;
        RECT -0.97 30.915 15.78 34.685 ;
        RECT -0.97 34.685 8.08 35.715 ;
        RECT -0.97 35.715 15.78 36.445 ;
        RECT -0.97 36.445 8.08 37.475 ;
        RECT -0.97 37.475 15.78 41.245 ;
        RECT -0.97 41.245 8.08 42.275 ;
        RECT -0.97 42.275 15.78 43.005 ;
        RECT -0.97 43.005 8.08 44.035 ;
        RECT -0.97 44.035 59.3 49.555 ;
        RECT -0.97 49.555 83.62 50.59 ;
        RECT -0.97 50.59 7.87 51.21 ;
        RECT 15.78 50.59 83.62 51.21 ;
        RECT -0.97 51.21 83.62 53.45 ;
        RECT 3.575 0 3.775 0.545 ;
        RECT 4.085 0 4.285 0.545 ;
        RECT 7.935 0 8.135 0.545 ;
        RECT 10.645 0 10.845 0.545 ;
        RECT 11.155 0 11.355 0.545 ;
        RECT 15.005 0 15.205 0.545 ;
        RECT 17.715 0 17.915 0.545 ;
        RECT 18.225 0 18.425 0.545 ;
        RECT 22.075 0 22.275 0.545 ;
        RECT 24.785 0 24.985 0.545 ;
        RECT 25.295 0 25.495 0.545 ;
        RECT 29.145 0 29.345 0.545 ;
        RECT 33.075 0 33.275 0.545 ;
        RECT 33.585 0 33.785 0.545 ;
        RECT 37.435 0 37.635 0.545 ;
        RECT 40.145 0 40.345 0.545 ;
        RECT 40.655 0 40.855 0.545 ;
        RECT 44.505 0 44.705 0.545 ;
        RECT 47.215 0 47.415 0.545 ;
        RECT 47.725 0 47.925 0.545 ;
        RECT 51.575 0 51.775 0.545 ;
        RECT 54.285 0 54.485 0.545 ;
        RECT 54.795 0 54.995 0.545 ;
        RECT 58.645 0 58.845 0.545 ;
        RECT 62.575 0 62.775 0.545 ;
        RECT 63.085 0 63.285 0.545 ;
        RECT 66.935 0 67.135 0.545 ;
        RECT 69.645 0 69.845 0.545 ;
        RECT 70.155 0 70.355 0.545 ;
        RECT 74.005 0 74.205 0.545 ;
        RECT 76.715 0 76.915 0.545 ;
        RECT 77.225 0 77.425 0.545 ;
        RECT 81.075 0 81.275 0.545 ;
        RECT 8.08 3.645 8.135 4.675 ;
        RECT 8.08 8.445 8.135 9.475 ;
        RECT 10.645 8.445 10.845 9.475 ;
        RECT 11.155 8.445 11.355 9.475 ;
        RECT 15.005 8.445 15.205 9.475 ;
        RECT 8.08 10.205 8.135 11.235 ;
        RECT 10.645 10.205 10.845 11.235 ;
        RECT 11.155 10.205 11.355 11.235 ;
        RECT 15.005 10.205 15.205 11.235 ;
        RECT 8.08 15.005 8.135 16.035 ;
        RECT 10.645 15.005 10.845 16.035 ;
        RECT 11.155 15.005 11.355 16.035 ;
        RECT 15.005 15.005 15.205 16.035 ;
        RECT 8.08 16.765 8.135 17.795 ;
        RECT 10.645 16.765 10.845 17.795 ;
        RECT 11.155 16.765 11.355 17.795 ;
        RECT 15.005 16.765 15.205 17.795 ;
        RECT 8.08 21.565 8.135 22.595 ;
        RECT 10.645 21.565 10.845 22.595 ;
        RECT 11.155 21.565 11.355 22.595 ;
        RECT 15.005 21.565 15.205 22.595 ;
        RECT 8.08 23.325 8.135 24.355 ;
        RECT 10.645 23.325 10.845 24.355 ;
        RECT 11.155 23.325 11.355 24.355 ;
        RECT 15.005 23.325 15.205 24.355 ;
        RECT 8.08 28.125 8.135 29.155 ;
        RECT 10.645 28.125 10.845 29.155 ;
        RECT 11.155 28.125 11.355 29.155 ;
        RECT 15.005 28.125 15.205 29.155 ;
        RECT 8.08 29.885 8.135 30.915 ;
        RECT 10.645 29.885 10.845 30.915 ;
        RECT 11.155 29.885 11.355 30.915 ;
        RECT 15.005 29.885 15.205 30.915 ;
        RECT 8.08 34.685 8.135 35.715 ;
        RECT 10.645 34.685 10.845 35.715 ;
        RECT 11.155 34.685 11.355 35.715 ;
        RECT 15.005 34.685 15.205 35.715 ;
        RECT 8.08 36.445 8.135 37.475 ;
        RECT 10.645 36.445 10.845 37.475 ;
        RECT 11.155 36.445 11.355 37.475 ;
        RECT 15.005 36.445 15.205 37.475 ;
        RECT 8.08 41.245 8.135 42.275 ;
        RECT 10.645 41.245 10.845 42.275 ;
        RECT 11.155 41.245 11.355 42.275 ;
        RECT 15.005 41.245 15.205 42.275 ;
        RECT 8.08 43.005 8.135 44.035 ;
        RECT 10.645 43.005 10.845 44.035 ;
        RECT 11.155 43.005 11.355 44.035 ;
        RECT 15.005 43.005 15.205 44.035 ;
        RECT 7.935 50.59 8.135 51.21 ;
        RECT 15.005 50.59 15.205 51.21 ;
  END
END sram8t_array_13x9

END LIBRARY
