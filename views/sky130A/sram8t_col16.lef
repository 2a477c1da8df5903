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
        RECT -1.04 -1.04 20.07 3.16 ;
        RECT -1.04 3.16 18.375 3.32 ;
        RECT 18.915 3.16 20.07 65.89 ;
        RECT -1.04 3.32 8.27 7.06 ;
        RECT 8.81 3.32 8.83 7.06 ;
        RECT 9.37 3.32 11.88 7.06 ;
        RECT 12.42 3.32 18.375 65.89 ;
        RECT -1.04 7.06 12.42 65.89 ;
        RECT -1.04 65.89 20.07 66.78 ;
  END
END sram8t_col16

END LIBRARY
