# sram8t_col16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_col16
  CLASS BLOCK ;
  FOREIGN sram8t_col16 0 0 ;
  ORIGIN 0.97 0.97 ;
  SIZE 25.59 BY 64.26 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 54.575 15.36 54.775 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 50.185 15.36 50.385 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 48.015 15.36 48.215 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 43.625 15.36 43.825 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 41.455 15.36 41.655 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 37.065 15.36 37.265 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 34.895 15.36 35.095 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 30.505 15.36 30.705 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 28.335 15.36 28.535 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 23.945 15.36 24.145 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 21.775 15.36 21.975 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 17.385 15.36 17.585 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 15.215 15.36 15.415 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 10.825 15.36 11.025 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 8.655 15.36 8.855 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 4.265 15.36 4.465 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 54.985 15.36 55.185 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 49.775 15.36 49.975 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 48.425 15.36 48.625 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 43.215 15.36 43.415 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 41.865 15.36 42.065 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 36.655 15.36 36.855 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 35.305 15.36 35.505 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 30.095 15.36 30.295 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 28.745 15.36 28.945 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 23.535 15.36 23.735 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 22.185 15.36 22.385 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 16.975 15.36 17.175 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 15.625 15.36 15.825 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 10.415 15.36 10.615 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 9.065 15.36 9.265 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.29 3.855 15.36 4.055 ;
    END
  END RWL[0]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.645 3.07 10.845 6.77 ;
    END
  END WBL[0]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.155 3.07 11.355 6.77 ;
    END
  END WBLB[0]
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
        RECT 8.08 60.52 15.57 60.72 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 22.94 3.135 23.14 62.295 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.21 0 23.86 0.335 ;
        RECT 6.16 0.335 6.36 0.545 ;
        RECT 13.23 0.335 13.43 0.545 ;
        RECT 20.3 0.335 20.5 0.545 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT -0.97 -0.97 24.62 63.29 ;
      LAYER Metal2 ;
        RECT -0.97 -0.97 -0.21 60.93 ;
        RECT -0.21 -0.97 23.86 -0.21 ;
        RECT 23.86 -0.97 24.62 63.29 ;
        RECT -0.21 0.545 8.08 60.93 ;
        RECT 8.08 0.545 15.57 3.645 ;
        RECT 15.57 0.545 23.86 63.29 ;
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
        RECT 8.08 44.035 15.57 47.805 ;
        RECT 8.08 48.835 15.57 49.565 ;
        RECT 8.08 50.595 15.57 54.365 ;
        RECT 8.08 55.395 15.57 60.31 ;
        RECT -0.97 60.93 15.57 63.29 ;
      LAYER Metal3 ;
        RECT -0.97 -0.97 -0.42 60.93 ;
        RECT -0.42 -0.97 24.07 -0.21 ;
        RECT 24.07 -0.97 24.62 62.505 ;
        RECT -0.42 0.545 5.95 60.93 ;
        RECT 6.57 0.545 7.87 60.93 ;
        RECT 7.87 0.545 8.08 60.31 ;
        RECT 8.08 0.545 10.435 3.645 ;
        RECT 10.435 0.545 13.02 3.07 ;
        RECT 13.64 0.545 15.415 3.07 ;
        RECT 15.415 0.545 15.57 3.645 ;
        RECT 15.57 0.545 15.78 60.31 ;
        RECT 15.78 0.545 20.09 63.29 ;
        RECT 20.71 0.545 22.73 62.505 ;
        RECT 22.73 0.545 23.35 2.925 ;
        RECT 23.35 0.545 24.07 62.505 ;
        RECT 5.95 0.755 6.57 60.93 ;
        RECT 13.02 0.755 13.64 3.07 ;
        RECT 20.09 0.755 20.71 62.505 ;
        RECT 11.565 3.07 14.795 3.645 ;
        RECT 8.08 4.675 10.435 8.445 ;
        RECT 11.565 4.675 14.795 6.77 ;
        RECT 15.415 4.675 15.57 8.445 ;
        RECT 10.435 6.77 15.415 8.445 ;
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
        RECT 8.08 44.035 15.57 47.805 ;
        RECT 8.08 48.835 15.57 49.565 ;
        RECT 8.08 50.595 15.57 54.365 ;
        RECT 8.08 55.395 15.57 60.31 ;
        RECT -0.97 60.93 15.78 63.29 ;
        RECT 20.09 62.505 24.62 63.29 ;
        RECT 3.575 0 3.775 0.545 ;
        RECT 4.085 0 4.285 0.545 ;
        RECT 7.935 0 8.135 0.545 ;
        RECT 10.645 0 10.845 0.545 ;
        RECT 11.155 0 11.355 0.545 ;
        RECT 15.005 0 15.205 0.545 ;
        RECT 17.715 0 17.915 0.545 ;
        RECT 18.225 0 18.425 0.545 ;
        RECT 22.075 0 22.275 0.545 ;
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
        RECT 8.08 47.805 8.135 48.835 ;
        RECT 10.645 47.805 10.845 48.835 ;
        RECT 11.155 47.805 11.355 48.835 ;
        RECT 15.005 47.805 15.205 48.835 ;
        RECT 8.08 49.565 8.135 50.595 ;
        RECT 10.645 49.565 10.845 50.595 ;
        RECT 11.155 49.565 11.355 50.595 ;
        RECT 15.005 49.565 15.205 50.595 ;
        RECT 8.08 54.365 8.135 55.395 ;
        RECT 10.645 54.365 10.845 55.395 ;
        RECT 11.155 54.365 11.355 55.395 ;
        RECT 15.005 54.365 15.205 55.395 ;
        RECT 7.935 60.31 8.135 60.93 ;
        RECT 15.005 60.31 15.205 60.93 ;
  END
END sram8t_col16

END LIBRARY
