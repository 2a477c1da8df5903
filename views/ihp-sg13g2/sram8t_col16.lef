# sram8t_col16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_col16
  CLASS BLOCK ;
  FOREIGN sram8t_col16 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 24.39 BY 64.26 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 54.575 14.56 54.775 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 50.185 14.56 50.385 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.015 14.56 48.215 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 43.625 14.56 43.825 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 41.455 14.56 41.655 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 37.065 14.56 37.265 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 34.895 14.56 35.095 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 30.505 14.56 30.705 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 28.335 14.56 28.535 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 23.945 14.56 24.145 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 21.775 14.56 21.975 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 17.385 14.56 17.585 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 15.215 14.56 15.415 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 10.825 14.56 11.025 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 8.655 14.56 8.855 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 4.265 14.56 4.465 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 54.985 14.56 55.185 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 49.775 14.56 49.975 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 48.425 14.56 48.625 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 43.215 14.56 43.415 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 41.865 14.56 42.065 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 36.655 14.56 36.855 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 35.305 14.56 35.505 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 30.095 14.56 30.295 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 28.745 14.56 28.945 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 23.535 14.56 23.735 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 22.185 14.56 22.385 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 16.975 14.56 17.175 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 15.625 14.56 15.825 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 10.415 14.56 10.615 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 9.065 14.56 9.265 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.89 3.855 14.56 4.055 ;
    END
  END RWL[0]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.045 3.07 10.245 6.77 ;
    END
  END WBL[0]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.555 3.07 10.755 6.77 ;
    END
  END WBLB[0]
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
        RECT 21.74 3.135 21.94 62.295 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.21 0 22.66 0.335 ;
        RECT 5.93 0.335 6.13 0.545 ;
        RECT 12.6 0.335 12.8 0.545 ;
        RECT 19.27 0.335 19.47 0.545 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 23.42 63.29 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 -0.21 60.93 ;
        RECT -0.21 -0.97 22.66 -0.21 ;
        RECT 22.66 -0.97 23.42 63.29 ;
        RECT -0.21 0.545 7.68 60.93 ;
        RECT 7.68 0.545 14.77 3.645 ;
        RECT 14.77 0.545 22.66 63.29 ;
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
        RECT -0.97 60.93 14.77 63.29 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 -0.42 60.93 ;
        RECT -0.42 -0.97 22.87 -0.21 ;
        RECT 22.87 -0.97 23.42 62.505 ;
        RECT -0.42 0.545 5.72 60.93 ;
        RECT 6.34 0.545 7.47 60.93 ;
        RECT 7.47 0.545 7.68 60.31 ;
        RECT 7.68 0.545 9.835 3.645 ;
        RECT 9.835 0.545 12.39 3.07 ;
        RECT 13.01 0.545 14.615 3.07 ;
        RECT 14.615 0.545 14.77 3.645 ;
        RECT 14.77 0.545 14.98 60.31 ;
        RECT 14.98 0.545 19.06 63.29 ;
        RECT 19.68 0.545 21.53 62.505 ;
        RECT 21.53 0.545 22.15 2.925 ;
        RECT 22.15 0.545 22.87 62.505 ;
        RECT 5.72 0.755 6.34 60.93 ;
        RECT 12.39 0.755 13.01 3.07 ;
        RECT 19.06 0.755 19.68 62.505 ;
        RECT 10.965 3.07 13.995 3.645 ;
        RECT 7.68 4.675 9.835 8.445 ;
        RECT 10.965 4.675 13.995 6.77 ;
        RECT 14.615 4.675 14.77 8.445 ;
        RECT 9.835 6.77 14.615 8.445 ;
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
        RECT -0.97 60.93 14.98 63.29 ;
        RECT 19.06 62.505 23.42 63.29 ;
        RECT 3.375 0 3.575 0.545 ;
        RECT 3.885 0 4.085 0.545 ;
        RECT 7.535 0 7.735 0.545 ;
        RECT 10.045 0 10.245 0.545 ;
        RECT 10.555 0 10.755 0.545 ;
        RECT 14.205 0 14.405 0.545 ;
        RECT 16.715 0 16.915 0.545 ;
        RECT 17.225 0 17.425 0.545 ;
        RECT 20.875 0 21.075 0.545 ;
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
END sram8t_col16

END LIBRARY
