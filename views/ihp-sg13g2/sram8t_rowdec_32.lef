# sram8t_rowdec_32, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_32
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 57.75 BY 117.44 ;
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
        RECT 56.32 116.255 57.75 116.455 ;
    END
  END WWL[31]
  PIN WWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 111.085 57.75 111.285 ;
    END
  END WWL[30]
  PIN WWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 108.915 57.75 109.115 ;
    END
  END WWL[29]
  PIN WWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 103.745 57.75 103.945 ;
    END
  END WWL[28]
  PIN WWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 101.575 57.75 101.775 ;
    END
  END WWL[27]
  PIN WWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 96.405 57.75 96.605 ;
    END
  END WWL[26]
  PIN WWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 94.235 57.75 94.435 ;
    END
  END WWL[25]
  PIN WWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 89.065 57.75 89.265 ;
    END
  END WWL[24]
  PIN WWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 86.895 57.75 87.095 ;
    END
  END WWL[23]
  PIN WWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 81.725 57.75 81.925 ;
    END
  END WWL[22]
  PIN WWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 79.555 57.75 79.755 ;
    END
  END WWL[21]
  PIN WWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 74.385 57.75 74.585 ;
    END
  END WWL[20]
  PIN WWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 72.215 57.75 72.415 ;
    END
  END WWL[19]
  PIN WWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 67.045 57.75 67.245 ;
    END
  END WWL[18]
  PIN WWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 64.875 57.75 65.075 ;
    END
  END WWL[17]
  PIN WWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 59.705 57.75 59.905 ;
    END
  END WWL[16]
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 57.535 57.75 57.735 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 52.365 57.75 52.565 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 50.195 57.75 50.395 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 45.025 57.75 45.225 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 42.855 57.75 43.055 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 37.685 57.75 37.885 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 35.515 57.75 35.715 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 30.345 57.75 30.545 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 28.175 57.75 28.375 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 23.005 57.75 23.205 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 20.835 57.75 21.035 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 15.665 57.75 15.865 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 13.495 57.75 13.695 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 8.325 57.75 8.525 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 6.155 57.75 6.355 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 0.985 57.75 1.185 ;
    END
  END WWL[0]
  PIN RWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 116.665 57.75 116.865 ;
    END
  END RWL[31]
  PIN RWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 110.675 57.75 110.875 ;
    END
  END RWL[30]
  PIN RWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 109.325 57.75 109.525 ;
    END
  END RWL[29]
  PIN RWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 103.335 57.75 103.535 ;
    END
  END RWL[28]
  PIN RWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 101.985 57.75 102.185 ;
    END
  END RWL[27]
  PIN RWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 95.995 57.75 96.195 ;
    END
  END RWL[26]
  PIN RWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 94.645 57.75 94.845 ;
    END
  END RWL[25]
  PIN RWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 88.655 57.75 88.855 ;
    END
  END RWL[24]
  PIN RWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 87.305 57.75 87.505 ;
    END
  END RWL[23]
  PIN RWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 81.315 57.75 81.515 ;
    END
  END RWL[22]
  PIN RWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 79.965 57.75 80.165 ;
    END
  END RWL[21]
  PIN RWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 73.975 57.75 74.175 ;
    END
  END RWL[20]
  PIN RWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 72.625 57.75 72.825 ;
    END
  END RWL[19]
  PIN RWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 66.635 57.75 66.835 ;
    END
  END RWL[18]
  PIN RWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 65.285 57.75 65.485 ;
    END
  END RWL[17]
  PIN RWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 59.295 57.75 59.495 ;
    END
  END RWL[16]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 57.945 57.75 58.145 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 51.955 57.75 52.155 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 50.605 57.75 50.805 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 44.615 57.75 44.815 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 43.265 57.75 43.465 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 37.275 57.75 37.475 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 35.925 57.75 36.125 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 29.935 57.75 30.135 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 28.585 57.75 28.785 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 22.595 57.75 22.795 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 21.245 57.75 21.445 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 15.255 57.75 15.455 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 13.905 57.75 14.105 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 7.915 57.75 8.115 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 6.565 57.75 6.765 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.32 0.575 57.75 0.775 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 40.615 0.025 40.815 117.415 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 40.205 3.525 40.405 113.915 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0 0 57.75 117.44 ;
      LAYER Metal2 ;
        RECT 0 0 57.75 0.365 ;
        RECT 0 0.365 56.32 117.075 ;
        RECT 56.32 1.395 57.75 5.945 ;
        RECT 56.32 6.975 57.75 7.705 ;
        RECT 56.32 8.735 57.75 13.285 ;
        RECT 56.32 14.315 57.75 15.045 ;
        RECT 56.32 16.075 57.75 20.625 ;
        RECT 56.32 21.655 57.75 22.385 ;
        RECT 56.32 23.415 57.75 27.965 ;
        RECT 56.32 28.995 57.75 29.725 ;
        RECT 56.32 30.755 57.75 35.305 ;
        RECT 56.32 36.335 57.75 37.065 ;
        RECT 56.32 38.095 57.75 42.645 ;
        RECT 56.32 43.675 57.75 44.405 ;
        RECT 56.32 45.435 57.75 49.985 ;
        RECT 56.32 51.015 57.75 51.745 ;
        RECT 56.32 52.775 57.75 57.325 ;
        RECT 56.32 58.355 57.75 59.085 ;
        RECT 56.32 60.115 57.75 64.665 ;
        RECT 56.32 65.695 57.75 66.425 ;
        RECT 56.32 67.455 57.75 72.005 ;
        RECT 56.32 73.035 57.75 73.765 ;
        RECT 56.32 74.795 57.75 79.345 ;
        RECT 56.32 80.375 57.75 81.105 ;
        RECT 56.32 82.135 57.75 86.685 ;
        RECT 56.32 87.715 57.75 88.445 ;
        RECT 56.32 89.475 57.75 94.025 ;
        RECT 56.32 95.055 57.75 95.785 ;
        RECT 56.32 96.815 57.75 101.365 ;
        RECT 56.32 102.395 57.75 103.125 ;
        RECT 56.32 104.155 57.75 108.705 ;
        RECT 56.32 109.735 57.75 110.465 ;
        RECT 56.32 111.495 57.75 116.045 ;
        RECT 0 117.075 57.75 117.44 ;
      LAYER Metal3 ;
        RECT 0 0 2.59 88.185 ;
        RECT 3.21 0 3.59 88.185 ;
        RECT 4.21 0 7.04 58.825 ;
        RECT 7.66 0 40.405 3.315 ;
        RECT 41.025 0 57.75 0.365 ;
        RECT 41.025 0.365 56.11 117.075 ;
        RECT 56.11 1.395 57.75 5.945 ;
        RECT 7.66 3.315 39.995 14.575 ;
        RECT 56.11 6.975 57.75 7.705 ;
        RECT 56.11 8.735 57.75 13.285 ;
        RECT 56.11 14.315 57.75 15.045 ;
        RECT 8.16 14.575 39.995 88.185 ;
        RECT 7.04 14.785 7.54 43.935 ;
        RECT 56.11 16.075 57.75 20.625 ;
        RECT 56.11 21.655 57.75 22.385 ;
        RECT 56.11 23.415 57.75 27.965 ;
        RECT 56.11 28.995 57.75 29.725 ;
        RECT 56.11 30.755 57.75 35.305 ;
        RECT 56.11 36.335 57.75 37.065 ;
        RECT 56.11 38.095 57.75 42.645 ;
        RECT 56.11 43.675 57.75 44.405 ;
        RECT 7.66 44.145 8.16 58.615 ;
        RECT 56.11 45.435 57.75 49.985 ;
        RECT 56.11 51.015 57.75 51.745 ;
        RECT 56.11 52.775 57.75 57.325 ;
        RECT 56.11 58.355 57.75 59.085 ;
        RECT 4.21 58.825 7.54 88.185 ;
        RECT 56.11 60.115 57.75 64.665 ;
        RECT 56.11 65.695 57.75 66.425 ;
        RECT 56.11 67.455 57.75 72.005 ;
        RECT 56.11 73.035 57.75 73.765 ;
        RECT 56.11 74.795 57.75 79.345 ;
        RECT 56.11 80.375 57.75 81.105 ;
        RECT 56.11 82.135 57.75 86.685 ;
        RECT 56.11 87.715 57.75 88.445 ;
        RECT 0 88.185 39.995 114.125 ;
        RECT 56.11 89.475 57.75 94.025 ;
        RECT 56.11 95.055 57.75 95.785 ;
        RECT 56.11 96.815 57.75 101.365 ;
        RECT 56.11 102.395 57.75 103.125 ;
        RECT 56.11 104.155 57.75 108.705 ;
        RECT 56.11 109.735 57.75 110.465 ;
        RECT 56.11 111.495 57.75 116.045 ;
        RECT 0 114.125 40.405 117.44 ;
        RECT 41.025 117.075 57.75 117.44 ;
        RECT 57.245 0.365 57.445 1.395 ;
        RECT 56.835 5.945 57.035 6.975 ;
        RECT 57.245 5.945 57.445 6.975 ;
        RECT 56.835 7.705 57.035 8.735 ;
        RECT 57.245 7.705 57.445 8.735 ;
        RECT 56.835 13.285 57.035 14.315 ;
        RECT 57.245 13.285 57.445 14.315 ;
        RECT 56.835 15.045 57.035 16.075 ;
        RECT 57.245 15.045 57.445 16.075 ;
        RECT 56.835 20.625 57.035 21.655 ;
        RECT 57.245 20.625 57.445 21.655 ;
        RECT 56.835 22.385 57.035 23.415 ;
        RECT 57.245 22.385 57.445 23.415 ;
        RECT 56.835 27.965 57.035 28.995 ;
        RECT 57.245 27.965 57.445 28.995 ;
        RECT 56.835 29.725 57.035 30.755 ;
        RECT 57.245 29.725 57.445 30.755 ;
        RECT 56.835 35.305 57.035 36.335 ;
        RECT 57.245 35.305 57.445 36.335 ;
        RECT 56.835 37.065 57.035 38.095 ;
        RECT 57.245 37.065 57.445 38.095 ;
        RECT 56.835 42.645 57.035 43.675 ;
        RECT 57.245 42.645 57.445 43.675 ;
        RECT 56.835 44.405 57.035 45.435 ;
        RECT 57.245 44.405 57.445 45.435 ;
        RECT 56.835 49.985 57.035 51.015 ;
        RECT 57.245 49.985 57.445 51.015 ;
        RECT 56.835 51.745 57.035 52.775 ;
        RECT 57.245 51.745 57.445 52.775 ;
        RECT 56.835 57.325 57.035 58.355 ;
        RECT 57.245 57.325 57.445 58.355 ;
        RECT 56.835 59.085 57.035 60.115 ;
        RECT 57.245 59.085 57.445 60.115 ;
        RECT 56.835 64.665 57.035 65.695 ;
        RECT 57.245 64.665 57.445 65.695 ;
        RECT 56.835 66.425 57.035 67.455 ;
        RECT 57.245 66.425 57.445 67.455 ;
        RECT 56.835 72.005 57.035 73.035 ;
        RECT 57.245 72.005 57.445 73.035 ;
        RECT 56.835 73.765 57.035 74.795 ;
        RECT 57.245 73.765 57.445 74.795 ;
        RECT 56.835 79.345 57.035 80.375 ;
        RECT 57.245 79.345 57.445 80.375 ;
        RECT 56.835 81.105 57.035 82.135 ;
        RECT 57.245 81.105 57.445 82.135 ;
        RECT 56.835 86.685 57.035 87.715 ;
        RECT 57.245 86.685 57.445 87.715 ;
        RECT 56.835 88.445 57.035 89.475 ;
        RECT 57.245 88.445 57.445 89.475 ;
        RECT 56.835 94.025 57.035 95.055 ;
        RECT 57.245 94.025 57.445 95.055 ;
        RECT 56.835 95.785 57.035 96.815 ;
        RECT 57.245 95.785 57.445 96.815 ;
        RECT 56.835 101.365 57.035 102.395 ;
        RECT 57.245 101.365 57.445 102.395 ;
        RECT 56.835 103.125 57.035 104.155 ;
        RECT 57.245 103.125 57.445 104.155 ;
        RECT 56.835 108.705 57.035 109.735 ;
        RECT 57.245 108.705 57.445 109.735 ;
        RECT 56.835 110.465 57.035 111.495 ;
        RECT 57.245 110.465 57.445 111.495 ;
        RECT 57.245 116.045 57.445 117.075 ;
  END
END sram8t_rowdec_32

END LIBRARY
