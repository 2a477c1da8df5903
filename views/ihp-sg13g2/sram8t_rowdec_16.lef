# sram8t_rowdec_16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_16
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 51.82 BY 58.72 ;
  SYMMETRY X Y ;
  PIN WA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 14.785 4 29.255 ;
    END
  END WA[3]
  PIN WA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 14.785 3 29.255 ;
    END
  END WA[2]
  PIN WA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 0.105 4 14.575 ;
    END
  END WA[1]
  PIN WA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 0.105 3 14.575 ;
    END
  END WA[0]
  PIN WEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.25 0.105 7.45 29.255 ;
    END
  END WEN
  PIN RA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 44.145 4 58.615 ;
    END
  END RA[3]
  PIN RA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 44.145 3 58.615 ;
    END
  END RA[2]
  PIN RA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 29.465 4 43.935 ;
    END
  END RA[1]
  PIN RA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 29.465 3 43.935 ;
    END
  END RA[0]
  PIN REN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.25 29.465 7.45 58.615 ;
    END
  END REN
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 57.535 51.82 57.735 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 52.365 51.82 52.565 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 50.195 51.82 50.395 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 45.025 51.82 45.225 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 42.855 51.82 43.055 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 37.685 51.82 37.885 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 35.515 51.82 35.715 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 30.345 51.82 30.545 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 28.175 51.82 28.375 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 23.005 51.82 23.205 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 20.835 51.82 21.035 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 15.665 51.82 15.865 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 13.495 51.82 13.695 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 8.325 51.82 8.525 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 6.155 51.82 6.355 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 0.985 51.82 1.185 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 57.945 51.82 58.145 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 51.955 51.82 52.155 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 50.605 51.82 50.805 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 44.615 51.82 44.815 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 43.265 51.82 43.465 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 37.275 51.82 37.475 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 35.925 51.82 36.125 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 29.935 51.82 30.135 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 28.585 51.82 28.785 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 22.595 51.82 22.795 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 21.245 51.82 21.445 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 15.255 51.82 15.455 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 13.905 51.82 14.105 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 7.915 51.82 8.115 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 6.565 51.82 6.765 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.39 0.575 51.82 0.775 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 38.565 0.025 38.765 58.695 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 38.155 3.525 38.355 55.195 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 51.82 58.72 ;
      LAYER Metal2 ;
        RECT 0 0 51.82 0.365 ;
        RECT 0 0.365 50.39 58.355 ;
        RECT 50.39 1.395 51.82 5.945 ;
        RECT 50.39 6.975 51.82 7.705 ;
        RECT 50.39 8.735 51.82 13.285 ;
        RECT 50.39 14.315 51.82 15.045 ;
        RECT 50.39 16.075 51.82 20.625 ;
        RECT 50.39 21.655 51.82 22.385 ;
        RECT 50.39 23.415 51.82 27.965 ;
        RECT 50.39 28.995 51.82 29.725 ;
        RECT 50.39 30.755 51.82 35.305 ;
        RECT 50.39 36.335 51.82 37.065 ;
        RECT 50.39 38.095 51.82 42.645 ;
        RECT 50.39 43.675 51.82 44.405 ;
        RECT 50.39 45.435 51.82 49.985 ;
        RECT 50.39 51.015 51.82 51.745 ;
        RECT 50.39 52.775 51.82 57.325 ;
        RECT 0 58.355 51.82 58.72 ;
      LAYER Metal3 ;
        RECT 0 0 2.59 58.72 ;
        RECT 3.21 0 3.59 58.72 ;
        RECT 4.21 0 7.04 58.72 ;
        RECT 7.66 0 38.355 3.315 ;
        RECT 38.975 0 51.82 0.365 ;
        RECT 38.975 0.365 50.18 58.355 ;
        RECT 50.18 1.395 51.82 5.945 ;
        RECT 7.66 3.315 37.945 55.405 ;
        RECT 50.18 6.975 51.82 7.705 ;
        RECT 50.18 8.735 51.82 13.285 ;
        RECT 50.18 14.315 51.82 15.045 ;
        RECT 50.18 16.075 51.82 20.625 ;
        RECT 50.18 21.655 51.82 22.385 ;
        RECT 50.18 23.415 51.82 27.965 ;
        RECT 50.18 28.995 51.82 29.725 ;
        RECT 50.18 30.755 51.82 35.305 ;
        RECT 50.18 36.335 51.82 37.065 ;
        RECT 50.18 38.095 51.82 42.645 ;
        RECT 50.18 43.675 51.82 44.405 ;
        RECT 50.18 45.435 51.82 49.985 ;
        RECT 50.18 51.015 51.82 51.745 ;
        RECT 50.18 52.775 51.82 57.325 ;
        RECT 7.66 55.405 38.355 58.72 ;
        RECT 38.975 58.355 51.82 58.72 ;
        RECT 51.315 0.365 51.515 1.395 ;
        RECT 50.905 5.945 51.105 6.975 ;
        RECT 51.315 5.945 51.515 6.975 ;
        RECT 50.905 7.705 51.105 8.735 ;
        RECT 51.315 7.705 51.515 8.735 ;
        RECT 50.905 13.285 51.105 14.315 ;
        RECT 51.315 13.285 51.515 14.315 ;
        RECT 50.905 15.045 51.105 16.075 ;
        RECT 51.315 15.045 51.515 16.075 ;
        RECT 50.905 20.625 51.105 21.655 ;
        RECT 51.315 20.625 51.515 21.655 ;
        RECT 50.905 22.385 51.105 23.415 ;
        RECT 51.315 22.385 51.515 23.415 ;
        RECT 50.905 27.965 51.105 28.995 ;
        RECT 51.315 27.965 51.515 28.995 ;
        RECT 50.905 29.725 51.105 30.755 ;
        RECT 51.315 29.725 51.515 30.755 ;
        RECT 50.905 35.305 51.105 36.335 ;
        RECT 51.315 35.305 51.515 36.335 ;
        RECT 50.905 37.065 51.105 38.095 ;
        RECT 51.315 37.065 51.515 38.095 ;
        RECT 50.905 42.645 51.105 43.675 ;
        RECT 51.315 42.645 51.515 43.675 ;
        RECT 50.905 44.405 51.105 45.435 ;
        RECT 51.315 44.405 51.515 45.435 ;
        RECT 50.905 49.985 51.105 51.015 ;
        RECT 51.315 49.985 51.515 51.015 ;
        RECT 50.905 51.745 51.105 52.775 ;
        RECT 51.315 51.745 51.515 52.775 ;
        RECT 51.315 57.325 51.515 58.355 ;
  END
END sram8t_rowdec_16

END LIBRARY
