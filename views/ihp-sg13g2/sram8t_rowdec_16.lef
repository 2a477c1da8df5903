# sram8t_rowdec_16, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_16
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 51.31 BY 58.72 ;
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
        RECT 49.88 57.535 51.31 57.735 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 52.365 51.31 52.565 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 50.195 51.31 50.395 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 45.025 51.31 45.225 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 42.855 51.31 43.055 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 37.685 51.31 37.885 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 35.515 51.31 35.715 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 30.345 51.31 30.545 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 28.175 51.31 28.375 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 23.005 51.31 23.205 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 20.835 51.31 21.035 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 15.665 51.31 15.865 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 13.495 51.31 13.695 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 8.325 51.31 8.525 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 6.155 51.31 6.355 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 0.985 51.31 1.185 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 57.945 51.31 58.145 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 51.955 51.31 52.155 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 50.605 51.31 50.805 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 44.615 51.31 44.815 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 43.265 51.31 43.465 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 37.275 51.31 37.475 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 35.925 51.31 36.125 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 29.935 51.31 30.135 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 28.585 51.31 28.785 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 22.595 51.31 22.795 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 21.245 51.31 21.445 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 15.255 51.31 15.455 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 13.905 51.31 14.105 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 7.915 51.31 8.115 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 6.565 51.31 6.765 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.88 0.575 51.31 0.775 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 38.055 0.025 38.255 58.695 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 37.645 3.525 37.845 55.195 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 51.31 58.72 ;
      LAYER Metal2 ;
        RECT 0 0 51.31 0.365 ;
        RECT 0 0.365 49.88 58.355 ;
        RECT 49.88 1.395 51.31 5.945 ;
        RECT 49.88 6.975 51.31 7.705 ;
        RECT 49.88 8.735 51.31 13.285 ;
        RECT 49.88 14.315 51.31 15.045 ;
        RECT 49.88 16.075 51.31 20.625 ;
        RECT 49.88 21.655 51.31 22.385 ;
        RECT 49.88 23.415 51.31 27.965 ;
        RECT 49.88 28.995 51.31 29.725 ;
        RECT 49.88 30.755 51.31 35.305 ;
        RECT 49.88 36.335 51.31 37.065 ;
        RECT 49.88 38.095 51.31 42.645 ;
        RECT 49.88 43.675 51.31 44.405 ;
        RECT 49.88 45.435 51.31 49.985 ;
        RECT 49.88 51.015 51.31 51.745 ;
        RECT 49.88 52.775 51.31 57.325 ;
        RECT 0 58.355 51.31 58.72 ;
      LAYER Metal3 ;
        RECT 0 0 2.59 58.72 ;
        RECT 3.21 0 3.59 58.72 ;
        RECT 4.21 0 7.04 58.72 ;
        RECT 7.66 0 37.845 3.315 ;
        RECT 38.465 0 51.31 0.365 ;
        RECT 38.465 0.365 49.67 58.355 ;
        RECT 49.67 1.395 51.31 5.945 ;
        RECT 7.66 3.315 37.435 55.405 ;
        RECT 49.67 6.975 51.31 7.705 ;
        RECT 49.67 8.735 51.31 13.285 ;
        RECT 49.67 14.315 51.31 15.045 ;
        RECT 49.67 16.075 51.31 20.625 ;
        RECT 49.67 21.655 51.31 22.385 ;
        RECT 49.67 23.415 51.31 27.965 ;
        RECT 49.67 28.995 51.31 29.725 ;
        RECT 49.67 30.755 51.31 35.305 ;
        RECT 49.67 36.335 51.31 37.065 ;
        RECT 49.67 38.095 51.31 42.645 ;
        RECT 49.67 43.675 51.31 44.405 ;
        RECT 49.67 45.435 51.31 49.985 ;
        RECT 49.67 51.015 51.31 51.745 ;
        RECT 49.67 52.775 51.31 57.325 ;
        RECT 7.66 55.405 37.845 58.72 ;
        RECT 38.465 58.355 51.31 58.72 ;
        RECT 50.805 0.365 51.005 1.395 ;
        RECT 50.395 5.945 50.595 6.975 ;
        RECT 50.805 5.945 51.005 6.975 ;
        RECT 50.395 7.705 50.595 8.735 ;
        RECT 50.805 7.705 51.005 8.735 ;
        RECT 50.395 13.285 50.595 14.315 ;
        RECT 50.805 13.285 51.005 14.315 ;
        RECT 50.395 15.045 50.595 16.075 ;
        RECT 50.805 15.045 51.005 16.075 ;
        RECT 50.395 20.625 50.595 21.655 ;
        RECT 50.805 20.625 51.005 21.655 ;
        RECT 50.395 22.385 50.595 23.415 ;
        RECT 50.805 22.385 51.005 23.415 ;
        RECT 50.395 27.965 50.595 28.995 ;
        RECT 50.805 27.965 51.005 28.995 ;
        RECT 50.395 29.725 50.595 30.755 ;
        RECT 50.805 29.725 51.005 30.755 ;
        RECT 50.395 35.305 50.595 36.335 ;
        RECT 50.805 35.305 51.005 36.335 ;
        RECT 50.395 37.065 50.595 38.095 ;
        RECT 50.805 37.065 51.005 38.095 ;
        RECT 50.395 42.645 50.595 43.675 ;
        RECT 50.805 42.645 51.005 43.675 ;
        RECT 50.395 44.405 50.595 45.435 ;
        RECT 50.805 44.405 51.005 45.435 ;
        RECT 50.395 49.985 50.595 51.015 ;
        RECT 50.805 49.985 51.005 51.015 ;
        RECT 50.395 51.745 50.595 52.775 ;
        RECT 50.805 51.745 51.005 52.775 ;
        RECT 50.805 57.325 51.005 58.355 ;
  END
END sram8t_rowdec_16

END LIBRARY
