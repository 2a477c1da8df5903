# sram8t_rowdec_32, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_32
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 57.24 BY 117.44 ;
  SYMMETRY X Y ;
  PIN WA[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.75 14.785 7.95 43.935 ;
    END
  END WA[4]
  PIN WA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 14.785 4 43.935 ;
    END
  END WA[3]
  PIN WA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 14.785 3 43.935 ;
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
        RECT 7.25 0.105 7.45 14.575 ;
    END
  END WEN
  PIN RA[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.75 58.825 7.95 87.975 ;
    END
  END RA[4]
  PIN RA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 58.825 4 87.975 ;
    END
  END RA[3]
  PIN RA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 58.825 3 87.975 ;
    END
  END RA[2]
  PIN RA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.8 44.145 4 58.615 ;
    END
  END RA[1]
  PIN RA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.8 44.145 3 58.615 ;
    END
  END RA[0]
  PIN REN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.25 44.145 7.45 58.615 ;
    END
  END REN
  PIN WWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 116.255 57.24 116.455 ;
    END
  END WWL[31]
  PIN WWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 111.085 57.24 111.285 ;
    END
  END WWL[30]
  PIN WWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 108.915 57.24 109.115 ;
    END
  END WWL[29]
  PIN WWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 103.745 57.24 103.945 ;
    END
  END WWL[28]
  PIN WWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 101.575 57.24 101.775 ;
    END
  END WWL[27]
  PIN WWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 96.405 57.24 96.605 ;
    END
  END WWL[26]
  PIN WWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 94.235 57.24 94.435 ;
    END
  END WWL[25]
  PIN WWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 89.065 57.24 89.265 ;
    END
  END WWL[24]
  PIN WWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 86.895 57.24 87.095 ;
    END
  END WWL[23]
  PIN WWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 81.725 57.24 81.925 ;
    END
  END WWL[22]
  PIN WWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 79.555 57.24 79.755 ;
    END
  END WWL[21]
  PIN WWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 74.385 57.24 74.585 ;
    END
  END WWL[20]
  PIN WWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 72.215 57.24 72.415 ;
    END
  END WWL[19]
  PIN WWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 67.045 57.24 67.245 ;
    END
  END WWL[18]
  PIN WWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 64.875 57.24 65.075 ;
    END
  END WWL[17]
  PIN WWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 59.705 57.24 59.905 ;
    END
  END WWL[16]
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 57.535 57.24 57.735 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 52.365 57.24 52.565 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 50.195 57.24 50.395 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 45.025 57.24 45.225 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 42.855 57.24 43.055 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 37.685 57.24 37.885 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 35.515 57.24 35.715 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 30.345 57.24 30.545 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 28.175 57.24 28.375 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 23.005 57.24 23.205 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 20.835 57.24 21.035 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 15.665 57.24 15.865 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 13.495 57.24 13.695 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 8.325 57.24 8.525 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 6.155 57.24 6.355 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 0.985 57.24 1.185 ;
    END
  END WWL[0]
  PIN RWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 116.665 57.24 116.865 ;
    END
  END RWL[31]
  PIN RWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 110.675 57.24 110.875 ;
    END
  END RWL[30]
  PIN RWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 109.325 57.24 109.525 ;
    END
  END RWL[29]
  PIN RWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 103.335 57.24 103.535 ;
    END
  END RWL[28]
  PIN RWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 101.985 57.24 102.185 ;
    END
  END RWL[27]
  PIN RWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 95.995 57.24 96.195 ;
    END
  END RWL[26]
  PIN RWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 94.645 57.24 94.845 ;
    END
  END RWL[25]
  PIN RWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 88.655 57.24 88.855 ;
    END
  END RWL[24]
  PIN RWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 87.305 57.24 87.505 ;
    END
  END RWL[23]
  PIN RWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 81.315 57.24 81.515 ;
    END
  END RWL[22]
  PIN RWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 79.965 57.24 80.165 ;
    END
  END RWL[21]
  PIN RWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 73.975 57.24 74.175 ;
    END
  END RWL[20]
  PIN RWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 72.625 57.24 72.825 ;
    END
  END RWL[19]
  PIN RWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 66.635 57.24 66.835 ;
    END
  END RWL[18]
  PIN RWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 65.285 57.24 65.485 ;
    END
  END RWL[17]
  PIN RWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 59.295 57.24 59.495 ;
    END
  END RWL[16]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 57.945 57.24 58.145 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 51.955 57.24 52.155 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 50.605 57.24 50.805 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 44.615 57.24 44.815 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 43.265 57.24 43.465 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 37.275 57.24 37.475 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 35.925 57.24 36.125 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 29.935 57.24 30.135 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 28.585 57.24 28.785 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 22.595 57.24 22.795 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 21.245 57.24 21.445 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 15.255 57.24 15.455 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 13.905 57.24 14.105 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 7.915 57.24 8.115 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 6.565 57.24 6.765 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.81 0.575 57.24 0.775 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 40.105 0.025 40.305 117.415 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 39.695 3.525 39.895 113.915 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 57.24 117.44 ;
      LAYER Metal2 ;
        RECT 0 0 57.24 0.365 ;
        RECT 0 0.365 55.81 117.075 ;
        RECT 55.81 1.395 57.24 5.945 ;
        RECT 55.81 6.975 57.24 7.705 ;
        RECT 55.81 8.735 57.24 13.285 ;
        RECT 55.81 14.315 57.24 15.045 ;
        RECT 55.81 16.075 57.24 20.625 ;
        RECT 55.81 21.655 57.24 22.385 ;
        RECT 55.81 23.415 57.24 27.965 ;
        RECT 55.81 28.995 57.24 29.725 ;
        RECT 55.81 30.755 57.24 35.305 ;
        RECT 55.81 36.335 57.24 37.065 ;
        RECT 55.81 38.095 57.24 42.645 ;
        RECT 55.81 43.675 57.24 44.405 ;
        RECT 55.81 45.435 57.24 49.985 ;
        RECT 55.81 51.015 57.24 51.745 ;
        RECT 55.81 52.775 57.24 57.325 ;
        RECT 55.81 58.355 57.24 59.085 ;
        RECT 55.81 60.115 57.24 64.665 ;
        RECT 55.81 65.695 57.24 66.425 ;
        RECT 55.81 67.455 57.24 72.005 ;
        RECT 55.81 73.035 57.24 73.765 ;
        RECT 55.81 74.795 57.24 79.345 ;
        RECT 55.81 80.375 57.24 81.105 ;
        RECT 55.81 82.135 57.24 86.685 ;
        RECT 55.81 87.715 57.24 88.445 ;
        RECT 55.81 89.475 57.24 94.025 ;
        RECT 55.81 95.055 57.24 95.785 ;
        RECT 55.81 96.815 57.24 101.365 ;
        RECT 55.81 102.395 57.24 103.125 ;
        RECT 55.81 104.155 57.24 108.705 ;
        RECT 55.81 109.735 57.24 110.465 ;
        RECT 55.81 111.495 57.24 116.045 ;
        RECT 0 117.075 57.24 117.44 ;
      LAYER Metal3 ;
        RECT 0 0 2.59 88.185 ;
        RECT 3.21 0 3.59 88.185 ;
        RECT 4.21 0 7.04 58.825 ;
        RECT 7.66 0 39.895 3.315 ;
        RECT 40.515 0 57.24 0.365 ;
        RECT 40.515 0.365 55.6 117.075 ;
        RECT 55.6 1.395 57.24 5.945 ;
        RECT 7.66 3.315 39.485 14.575 ;
        RECT 55.6 6.975 57.24 7.705 ;
        RECT 55.6 8.735 57.24 13.285 ;
        RECT 55.6 14.315 57.24 15.045 ;
        RECT 8.16 14.575 39.485 88.185 ;
        RECT 7.04 14.785 7.54 43.935 ;
        RECT 55.6 16.075 57.24 20.625 ;
        RECT 55.6 21.655 57.24 22.385 ;
        RECT 55.6 23.415 57.24 27.965 ;
        RECT 55.6 28.995 57.24 29.725 ;
        RECT 55.6 30.755 57.24 35.305 ;
        RECT 55.6 36.335 57.24 37.065 ;
        RECT 55.6 38.095 57.24 42.645 ;
        RECT 55.6 43.675 57.24 44.405 ;
        RECT 7.66 44.145 8.16 58.615 ;
        RECT 55.6 45.435 57.24 49.985 ;
        RECT 55.6 51.015 57.24 51.745 ;
        RECT 55.6 52.775 57.24 57.325 ;
        RECT 55.6 58.355 57.24 59.085 ;
        RECT 4.21 58.825 7.54 88.185 ;
        RECT 55.6 60.115 57.24 64.665 ;
        RECT 55.6 65.695 57.24 66.425 ;
        RECT 55.6 67.455 57.24 72.005 ;
        RECT 55.6 73.035 57.24 73.765 ;
        RECT 55.6 74.795 57.24 79.345 ;
        RECT 55.6 80.375 57.24 81.105 ;
        RECT 55.6 82.135 57.24 86.685 ;
        RECT 55.6 87.715 57.24 88.445 ;
        RECT 0 88.185 39.485 114.125 ;
        RECT 55.6 89.475 57.24 94.025 ;
        RECT 55.6 95.055 57.24 95.785 ;
        RECT 55.6 96.815 57.24 101.365 ;
        RECT 55.6 102.395 57.24 103.125 ;
        RECT 55.6 104.155 57.24 108.705 ;
        RECT 55.6 109.735 57.24 110.465 ;
        RECT 55.6 111.495 57.24 116.045 ;
        RECT 0 114.125 39.895 117.44 ;
        RECT 40.515 117.075 57.24 117.44 ;
        RECT 56.735 0.365 56.935 1.395 ;
        RECT 56.325 5.945 56.525 6.975 ;
        RECT 56.735 5.945 56.935 6.975 ;
        RECT 56.325 7.705 56.525 8.735 ;
        RECT 56.735 7.705 56.935 8.735 ;
        RECT 56.325 13.285 56.525 14.315 ;
        RECT 56.735 13.285 56.935 14.315 ;
        RECT 56.325 15.045 56.525 16.075 ;
        RECT 56.735 15.045 56.935 16.075 ;
        RECT 56.325 20.625 56.525 21.655 ;
        RECT 56.735 20.625 56.935 21.655 ;
        RECT 56.325 22.385 56.525 23.415 ;
        RECT 56.735 22.385 56.935 23.415 ;
        RECT 56.325 27.965 56.525 28.995 ;
        RECT 56.735 27.965 56.935 28.995 ;
        RECT 56.325 29.725 56.525 30.755 ;
        RECT 56.735 29.725 56.935 30.755 ;
        RECT 56.325 35.305 56.525 36.335 ;
        RECT 56.735 35.305 56.935 36.335 ;
        RECT 56.325 37.065 56.525 38.095 ;
        RECT 56.735 37.065 56.935 38.095 ;
        RECT 56.325 42.645 56.525 43.675 ;
        RECT 56.735 42.645 56.935 43.675 ;
        RECT 56.325 44.405 56.525 45.435 ;
        RECT 56.735 44.405 56.935 45.435 ;
        RECT 56.325 49.985 56.525 51.015 ;
        RECT 56.735 49.985 56.935 51.015 ;
        RECT 56.325 51.745 56.525 52.775 ;
        RECT 56.735 51.745 56.935 52.775 ;
        RECT 56.325 57.325 56.525 58.355 ;
        RECT 56.735 57.325 56.935 58.355 ;
        RECT 56.325 59.085 56.525 60.115 ;
        RECT 56.735 59.085 56.935 60.115 ;
        RECT 56.325 64.665 56.525 65.695 ;
        RECT 56.735 64.665 56.935 65.695 ;
        RECT 56.325 66.425 56.525 67.455 ;
        RECT 56.735 66.425 56.935 67.455 ;
        RECT 56.325 72.005 56.525 73.035 ;
        RECT 56.735 72.005 56.935 73.035 ;
        RECT 56.325 73.765 56.525 74.795 ;
        RECT 56.735 73.765 56.935 74.795 ;
        RECT 56.325 79.345 56.525 80.375 ;
        RECT 56.735 79.345 56.935 80.375 ;
        RECT 56.325 81.105 56.525 82.135 ;
        RECT 56.735 81.105 56.935 82.135 ;
        RECT 56.325 86.685 56.525 87.715 ;
        RECT 56.735 86.685 56.935 87.715 ;
        RECT 56.325 88.445 56.525 89.475 ;
        RECT 56.735 88.445 56.935 89.475 ;
        RECT 56.325 94.025 56.525 95.055 ;
        RECT 56.735 94.025 56.935 95.055 ;
        RECT 56.325 95.785 56.525 96.815 ;
        RECT 56.735 95.785 56.935 96.815 ;
        RECT 56.325 101.365 56.525 102.395 ;
        RECT 56.735 101.365 56.935 102.395 ;
        RECT 56.325 103.125 56.525 104.155 ;
        RECT 56.735 103.125 56.935 104.155 ;
        RECT 56.325 108.705 56.525 109.735 ;
        RECT 56.735 108.705 56.935 109.735 ;
        RECT 56.325 110.465 56.525 111.495 ;
        RECT 56.735 110.465 56.935 111.495 ;
        RECT 56.735 116.045 56.935 117.075 ;
  END
END sram8t_rowdec_32

END LIBRARY
