# sram8t_rowdec_16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_16
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_16 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 64.39 BY 101.38 ;
  SYMMETRY X Y ;
  PIN WA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 25.41 3.71 50.61 ;
    END
  END WA[3]
  PIN WA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 25.41 2.79 50.61 ;
    END
  END WA[2]
  PIN WA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 0.07 3.71 25.27 ;
    END
  END WA[1]
  PIN WA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 0.07 2.79 25.27 ;
    END
  END WA[0]
  PIN WEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.29 0.07 7.55 50.61 ;
    END
  END WEN
  PIN RA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 76.09 3.71 101.29 ;
    END
  END RA[3]
  PIN RA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 76.09 2.79 101.29 ;
    END
  END RA[2]
  PIN RA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 50.75 3.71 75.95 ;
    END
  END RA[1]
  PIN RA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 50.75 2.79 75.95 ;
    END
  END RA[0]
  PIN REN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.29 50.75 7.55 101.29 ;
    END
  END REN
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 98.46 64.39 98.69 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 91.36 64.39 91.59 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 85.79 64.39 86.02 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 78.69 64.39 78.92 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 73.12 64.39 73.35 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 66.02 64.39 66.25 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 60.45 64.39 60.68 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 53.35 64.39 53.58 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 47.78 64.39 48.01 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 40.68 64.39 40.91 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 35.11 64.39 35.34 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 28.01 64.39 28.24 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 22.44 64.39 22.67 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 15.34 64.39 15.57 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 9.77 64.39 10 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 2.67 64.39 2.9 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 98.83 64.39 99.06 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 90.99 64.39 91.22 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 86.16 64.39 86.39 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 78.32 64.39 78.55 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 73.49 64.39 73.72 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 65.65 64.39 65.88 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 60.82 64.39 61.05 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 52.98 64.39 53.21 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 48.15 64.39 48.38 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 40.31 64.39 40.54 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 35.48 64.39 35.71 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 27.64 64.39 27.87 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 22.81 64.39 23.04 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 14.97 64.39 15.2 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 10.14 64.39 10.37 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 63.48 2.3 64.39 2.53 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 52.195 -0.01 52.455 101.37 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 51.795 6.175 52.055 95.185 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 64.39 101.37 ;
      LAYER met1 ;
        RECT 0 -0.01 64.39 2.16 ;
        RECT 0 2.16 63.48 99.2 ;
        RECT 63.48 3.04 64.39 9.63 ;
        RECT 63.48 10.51 64.39 14.83 ;
        RECT 63.48 15.71 64.39 22.3 ;
        RECT 63.48 23.18 64.39 27.5 ;
        RECT 63.48 28.38 64.39 34.97 ;
        RECT 63.48 35.85 64.39 40.17 ;
        RECT 63.48 41.05 64.39 47.64 ;
        RECT 63.48 48.52 64.39 52.84 ;
        RECT 63.48 53.72 64.39 60.31 ;
        RECT 63.48 61.19 64.39 65.51 ;
        RECT 63.48 66.39 64.39 72.98 ;
        RECT 63.48 73.86 64.39 78.18 ;
        RECT 63.48 79.06 64.39 85.65 ;
        RECT 63.48 86.53 64.39 90.85 ;
        RECT 63.48 91.73 64.39 98.32 ;
        RECT 0 99.2 64.39 101.37 ;
      LAYER met2 ;
        RECT 0 -0.01 2.39 101.37 ;
        RECT 2.93 -0.01 3.31 101.37 ;
        RECT 3.85 -0.01 7.15 101.37 ;
        RECT 7.69 -0.01 52.055 6.035 ;
        RECT 52.595 -0.01 64.39 2.16 ;
        RECT 52.595 2.16 63.34 99.2 ;
        RECT 63.34 3.04 64.39 9.63 ;
        RECT 7.69 6.035 51.655 95.325 ;
        RECT 63.34 10.51 64.39 14.83 ;
        RECT 63.34 15.71 64.39 22.3 ;
        RECT 63.34 23.18 64.39 27.5 ;
        RECT 63.34 28.38 64.39 34.97 ;
        RECT 63.34 35.85 64.39 40.17 ;
        RECT 63.34 41.05 64.39 47.64 ;
        RECT 63.34 48.52 64.39 52.84 ;
        RECT 63.34 53.72 64.39 60.31 ;
        RECT 63.34 61.19 64.39 65.51 ;
        RECT 63.34 66.39 64.39 72.98 ;
        RECT 63.34 73.86 64.39 78.18 ;
        RECT 63.34 79.06 64.39 85.65 ;
        RECT 63.34 86.53 64.39 90.85 ;
        RECT 63.34 91.73 64.39 98.32 ;
        RECT 7.69 95.325 52.055 101.37 ;
        RECT 52.595 99.2 64.39 101.37 ;
        RECT 64.075 2.16 64.335 3.04 ;
        RECT 63.675 9.63 63.935 10.51 ;
        RECT 64.075 9.63 64.335 10.51 ;
        RECT 63.675 14.83 63.935 15.71 ;
        RECT 64.075 14.83 64.335 15.71 ;
        RECT 63.675 22.3 63.935 23.18 ;
        RECT 64.075 22.3 64.335 23.18 ;
        RECT 63.675 27.5 63.935 28.38 ;
        RECT 64.075 27.5 64.335 28.38 ;
        RECT 63.675 34.97 63.935 35.85 ;
        RECT 64.075 34.97 64.335 35.85 ;
        RECT 63.675 40.17 63.935 41.05 ;
        RECT 64.075 40.17 64.335 41.05 ;
        RECT 63.675 47.64 63.935 48.52 ;
        RECT 64.075 47.64 64.335 48.52 ;
        RECT 63.675 52.84 63.935 53.72 ;
        RECT 64.075 52.84 64.335 53.72 ;
        RECT 63.675 60.31 63.935 61.19 ;
        RECT 64.075 60.31 64.335 61.19 ;
        RECT 63.675 65.51 63.935 66.39 ;
        RECT 64.075 65.51 64.335 66.39 ;
        RECT 63.675 72.98 63.935 73.86 ;
        RECT 64.075 72.98 64.335 73.86 ;
        RECT 63.675 78.18 63.935 79.06 ;
        RECT 64.075 78.18 64.335 79.06 ;
        RECT 63.675 85.65 63.935 86.53 ;
        RECT 64.075 85.65 64.335 86.53 ;
        RECT 63.675 90.85 63.935 91.73 ;
        RECT 64.075 90.85 64.335 91.73 ;
        RECT 64.075 98.32 64.335 99.2 ;
  END
END sram8t_rowdec_16

END LIBRARY
