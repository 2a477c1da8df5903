# sram8t_col16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_col16
  CLASS BLOCK ;
  FOREIGN sram8t_col16 0 0 ;
  ORIGIN 1.04 1.04 ;
  SIZE 21.11 BY 122.445 ;
  SYMMETRY X Y ;
  PIN WWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 104.795 12.43 105.025 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 97.695 12.43 97.925 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 92.125 12.43 92.355 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 85.025 12.43 85.255 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 79.455 12.43 79.685 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 72.355 12.43 72.585 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 66.785 12.43 67.015 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 59.685 12.43 59.915 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 54.115 12.43 54.345 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 47.015 12.43 47.245 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 41.445 12.43 41.675 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 34.345 12.43 34.575 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 28.775 12.43 29.005 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 21.675 12.43 21.905 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.105 12.43 16.335 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 9.005 12.43 9.235 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 105.165 12.43 105.395 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 97.325 12.43 97.555 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 92.495 12.43 92.725 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 84.655 12.43 84.885 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 79.825 12.43 80.055 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 71.985 12.43 72.215 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 67.155 12.43 67.385 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 59.315 12.43 59.545 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 54.485 12.43 54.715 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 46.645 12.43 46.875 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 41.815 12.43 42.045 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 33.975 12.43 34.205 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 29.145 12.43 29.375 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 21.305 12.43 21.535 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 16.475 12.43 16.705 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.6 8.635 12.43 8.865 ;
    END
  END RWL[0]
  PIN WBL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.26 6.195 8.52 12.81 ;
    END
  END WBL[0]
  PIN WBLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.82 6.195 9.08 12.81 ;
    END
  END WBLB[0]
  PIN RBL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.02 6.195 12.28 12.81 ;
    END
  END RBL[0]
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.46 116.91 12.57 117.14 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 18.515 6.175 18.775 120.375 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.14 0 19.17 0.295 ;
        RECT 4.78 0.295 5.01 0.435 ;
        RECT 10.61 0.295 10.84 0.435 ;
        RECT 16.44 0.295 16.67 0.435 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.04 -1.04 20.07 121.405 ;
      LAYER met1 ;
        RECT -1.04 -1.04 -0.14 117.28 ;
        RECT -0.14 -1.04 19.17 -0.14 ;
        RECT 19.17 -1.04 20.07 121.405 ;
        RECT -0.14 0.435 6.46 117.28 ;
        RECT 6.46 0.435 12.57 8.495 ;
        RECT 12.57 0.435 19.17 121.405 ;
        RECT 6.46 9.375 12.57 15.965 ;
        RECT 6.46 16.845 12.57 21.165 ;
        RECT 6.46 22.045 12.57 28.635 ;
        RECT 6.46 29.515 12.57 33.835 ;
        RECT 6.46 34.715 12.57 41.305 ;
        RECT 6.46 42.185 12.57 46.505 ;
        RECT 6.46 47.385 12.57 53.975 ;
        RECT 6.46 54.855 12.57 59.175 ;
        RECT 6.46 60.055 12.57 66.645 ;
        RECT 6.46 67.525 12.57 71.845 ;
        RECT 6.46 72.725 12.57 79.315 ;
        RECT 6.46 80.195 12.57 84.515 ;
        RECT 6.46 85.395 12.57 91.985 ;
        RECT 6.46 92.865 12.57 97.185 ;
        RECT 6.46 98.065 12.57 104.655 ;
        RECT 6.46 105.535 12.57 116.77 ;
        RECT -1.04 117.28 12.57 121.405 ;
      LAYER met2 ;
        RECT -1.04 -1.04 -0.28 117.28 ;
        RECT -0.28 -1.04 19.31 -0.14 ;
        RECT 19.31 -1.04 20.07 120.515 ;
        RECT -0.28 0.435 4.64 117.28 ;
        RECT 5.15 0.435 6.32 117.28 ;
        RECT 6.32 0.435 6.46 116.77 ;
        RECT 6.46 0.435 8.12 8.495 ;
        RECT 8.12 0.435 10.47 6.195 ;
        RECT 10.98 0.435 12.42 6.195 ;
        RECT 12.42 0.435 12.57 8.495 ;
        RECT 12.57 0.435 12.71 116.77 ;
        RECT 12.71 0.435 16.3 121.405 ;
        RECT 16.81 0.435 18.375 120.515 ;
        RECT 18.375 0.435 18.915 6.035 ;
        RECT 18.915 0.435 19.31 120.515 ;
        RECT 4.64 0.575 5.15 117.28 ;
        RECT 10.47 0.575 10.98 6.195 ;
        RECT 16.3 0.575 16.81 120.515 ;
        RECT 8.66 6.195 8.68 8.495 ;
        RECT 9.22 6.195 11.88 8.495 ;
        RECT 6.46 9.375 8.12 15.965 ;
        RECT 8.66 9.375 8.68 12.81 ;
        RECT 9.22 9.375 11.88 12.81 ;
        RECT 12.42 9.375 12.57 15.965 ;
        RECT 8.12 12.81 12.42 15.965 ;
        RECT 6.46 16.845 12.57 21.165 ;
        RECT 6.46 22.045 12.57 28.635 ;
        RECT 6.46 29.515 12.57 33.835 ;
        RECT 6.46 34.715 12.57 41.305 ;
        RECT 6.46 42.185 12.57 46.505 ;
        RECT 6.46 47.385 12.57 53.975 ;
        RECT 6.46 54.855 12.57 59.175 ;
        RECT 6.46 60.055 12.57 66.645 ;
        RECT 6.46 67.525 12.57 71.845 ;
        RECT 6.46 72.725 12.57 79.315 ;
        RECT 6.46 80.195 12.57 84.515 ;
        RECT 6.46 85.395 12.57 91.985 ;
        RECT 6.46 92.865 12.57 97.185 ;
        RECT 6.46 98.065 12.57 104.655 ;
        RECT 6.46 105.535 12.57 116.77 ;
        RECT -1.04 117.28 12.71 121.405 ;
        RECT 16.3 120.515 20.07 121.405 ;
        RECT 2.43 0 2.69 0.435 ;
        RECT 2.99 0 3.25 0.435 ;
        RECT 6.19 0 6.45 0.435 ;
        RECT 8.26 0 8.52 0.435 ;
        RECT 8.82 0 9.08 0.435 ;
        RECT 12.02 0 12.28 0.435 ;
        RECT 14.09 0 14.35 0.435 ;
        RECT 14.65 0 14.91 0.435 ;
        RECT 17.85 0 18.11 0.435 ;
        RECT 8.26 15.965 8.52 16.845 ;
        RECT 8.82 15.965 9.08 16.845 ;
        RECT 12.02 15.965 12.28 16.845 ;
        RECT 8.26 21.165 8.52 22.045 ;
        RECT 8.82 21.165 9.08 22.045 ;
        RECT 12.02 21.165 12.28 22.045 ;
        RECT 8.26 28.635 8.52 29.515 ;
        RECT 8.82 28.635 9.08 29.515 ;
        RECT 12.02 28.635 12.28 29.515 ;
        RECT 8.26 33.835 8.52 34.715 ;
        RECT 8.82 33.835 9.08 34.715 ;
        RECT 12.02 33.835 12.28 34.715 ;
        RECT 8.26 41.305 8.52 42.185 ;
        RECT 8.82 41.305 9.08 42.185 ;
        RECT 12.02 41.305 12.28 42.185 ;
        RECT 8.26 46.505 8.52 47.385 ;
        RECT 8.82 46.505 9.08 47.385 ;
        RECT 12.02 46.505 12.28 47.385 ;
        RECT 8.26 53.975 8.52 54.855 ;
        RECT 8.82 53.975 9.08 54.855 ;
        RECT 12.02 53.975 12.28 54.855 ;
        RECT 8.26 59.175 8.52 60.055 ;
        RECT 8.82 59.175 9.08 60.055 ;
        RECT 12.02 59.175 12.28 60.055 ;
        RECT 8.26 66.645 8.52 67.525 ;
        RECT 8.82 66.645 9.08 67.525 ;
        RECT 12.02 66.645 12.28 67.525 ;
        RECT 8.26 71.845 8.52 72.725 ;
        RECT 8.82 71.845 9.08 72.725 ;
        RECT 12.02 71.845 12.28 72.725 ;
        RECT 8.26 79.315 8.52 80.195 ;
        RECT 8.82 79.315 9.08 80.195 ;
        RECT 12.02 79.315 12.28 80.195 ;
        RECT 8.26 84.515 8.52 85.395 ;
        RECT 8.82 84.515 9.08 85.395 ;
        RECT 12.02 84.515 12.28 85.395 ;
        RECT 8.26 91.985 8.52 92.865 ;
        RECT 8.82 91.985 9.08 92.865 ;
        RECT 12.02 91.985 12.28 92.865 ;
        RECT 8.26 97.185 8.52 98.065 ;
        RECT 8.82 97.185 9.08 98.065 ;
        RECT 12.02 97.185 12.28 98.065 ;
        RECT 8.26 104.655 8.52 105.535 ;
        RECT 8.82 104.655 9.08 105.535 ;
        RECT 12.02 104.655 12.28 105.535 ;
        RECT 6.32 116.77 6.45 117.28 ;
        RECT 12.02 116.77 12.28 117.28 ;
  END
END sram8t_col16

END LIBRARY
