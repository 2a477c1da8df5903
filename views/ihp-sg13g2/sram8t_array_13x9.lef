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
        RECT -0.97 -0.97 83.62 2.925 ;
        RECT -0.97 2.925 59.3 3.07 ;
        RECT 59.92 2.925 83.62 3.07 ;
        RECT -0.97 3.07 10.435 6.77 ;
        RECT 11.565 3.07 14.795 6.77 ;
        RECT 15.415 3.07 17.505 6.77 ;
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
        RECT 59.055 3.07 59.3 49.555 ;
        RECT 59.92 3.07 62.365 6.77 ;
        RECT 63.495 3.07 66.725 6.77 ;
        RECT 67.345 3.07 69.435 6.77 ;
        RECT 70.565 3.07 73.795 6.77 ;
        RECT 74.415 3.07 83.62 49.555 ;
        RECT -0.97 6.77 59.055 49.555 ;
        RECT 59.92 6.77 74.415 49.555 ;
        RECT -0.97 49.555 83.62 53.45 ;
  END
END sram8t_array_13x9

END LIBRARY
