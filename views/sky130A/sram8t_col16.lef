# sram8t_col16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_col16
  CLASS BLOCK ;
  FOREIGN sram8t_col16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 21.11 BY 67.82 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 57.785 12.43 58.015 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 52.705 12.43 52.935 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 50.865 12.43 51.095 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 45.785 12.43 46.015 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 43.945 12.43 44.175 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 38.865 12.43 39.095 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 37.025 12.43 37.255 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 31.945 12.43 32.175 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 30.105 12.43 30.335 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 25.025 12.43 25.255 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 23.185 12.43 23.415 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 18.105 12.43 18.335 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.265 12.43 16.495 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 11.185 12.43 11.415 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.345 12.43 9.575 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 4.265 12.43 4.495 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 58.155 12.43 58.385 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 52.335 12.43 52.565 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 51.235 12.43 51.465 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 45.415 12.43 45.645 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 44.315 12.43 44.545 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 38.495 12.43 38.725 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 37.395 12.43 37.625 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 31.575 12.43 31.805 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 30.475 12.43 30.705 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 24.655 12.43 24.885 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 23.555 12.43 23.785 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 17.735 12.43 17.965 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.635 12.43 16.865 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 10.815 12.43 11.045 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.715 12.43 9.945 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 3.895 12.43 4.125 ;
    END
  END RWL[0]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.41 3.32 8.67 7.06 ;
    END
  END WBL[0]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.97 3.32 9.23 7.06 ;
    END
  END WBLB[0]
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
        RECT 18.515 3.3 18.775 65.75 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 19.17 0.295 ;
        RECT 4.93 0.295 5.16 0.435 ;
        RECT 10.76 0.295 10.99 0.435 ;
        RECT 16.59 0.295 16.82 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 20.07 66.78 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 64.52 ;
        RECT -0.14 -1.04 19.17 -0.14 ;
        RECT 19.17 -1.04 20.07 66.78 ;
        RECT -0.14 0.435 6.46 64.52 ;
        RECT 6.46 0.435 12.57 3.755 ;
        RECT 12.57 0.435 19.17 66.78 ;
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
        RECT -1.04 64.52 12.57 66.78 ;
      LAYER met2 ;
        RECT -1.04 -1.04 -0.28 64.52 ;
        RECT -0.28 -1.04 19.31 -0.14 ;
        RECT 19.31 -1.04 20.07 65.89 ;
        RECT -0.28 0.435 4.79 64.52 ;
        RECT 5.3 0.435 6.32 64.52 ;
        RECT 6.32 0.435 6.46 64.01 ;
        RECT 6.46 0.435 8.27 3.755 ;
        RECT 8.27 0.435 10.62 3.32 ;
        RECT 11.13 0.435 12.42 3.32 ;
        RECT 12.42 0.435 12.57 3.755 ;
        RECT 12.57 0.435 12.71 64.01 ;
        RECT 12.71 0.435 16.45 66.78 ;
        RECT 16.96 0.435 18.375 65.89 ;
        RECT 18.375 0.435 18.915 3.16 ;
        RECT 18.915 0.435 19.31 65.89 ;
        RECT 4.79 0.575 5.3 64.52 ;
        RECT 10.62 0.575 11.13 3.32 ;
        RECT 16.45 0.575 16.96 65.89 ;
        RECT 8.81 3.32 8.83 3.755 ;
        RECT 9.37 3.32 11.88 3.755 ;
        RECT 6.46 4.635 8.27 9.205 ;
        RECT 8.81 4.635 8.83 7.06 ;
        RECT 9.37 4.635 11.88 7.06 ;
        RECT 12.42 4.635 12.57 9.205 ;
        RECT 8.27 7.06 12.42 9.205 ;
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
        RECT -1.04 64.52 12.71 66.78 ;
        RECT 16.45 65.89 20.07 66.78 ;
        RECT 2.58 0 2.84 0.435 ;
        RECT 3.14 0 3.4 0.435 ;
        RECT 6.19 0 6.45 0.435 ;
        RECT 8.41 0 8.67 0.435 ;
        RECT 8.97 0 9.23 0.435 ;
        RECT 12.02 0 12.28 0.435 ;
        RECT 14.24 0 14.5 0.435 ;
        RECT 14.8 0 15.06 0.435 ;
        RECT 17.85 0 18.11 0.435 ;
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
END sram8t_col16

END LIBRARY
