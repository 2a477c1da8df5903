# sram8t_rowdec_16, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_16
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_16 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 61.87 BY 101.38 ;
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
        RECT 60.96 98.46 61.87 98.69 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 91.36 61.87 91.59 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 85.79 61.87 86.02 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 78.69 61.87 78.92 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 73.12 61.87 73.35 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 66.02 61.87 66.25 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 60.45 61.87 60.68 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 53.35 61.87 53.58 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 47.78 61.87 48.01 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 40.68 61.87 40.91 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 35.11 61.87 35.34 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 28.01 61.87 28.24 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 22.44 61.87 22.67 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 15.34 61.87 15.57 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 9.77 61.87 10 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 2.67 61.87 2.9 ;
    END
  END WWL[0]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 98.83 61.87 99.06 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 90.99 61.87 91.22 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 86.16 61.87 86.39 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 78.32 61.87 78.55 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 73.49 61.87 73.72 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 65.65 61.87 65.88 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 60.82 61.87 61.05 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 52.98 61.87 53.21 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 48.15 61.87 48.38 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 40.31 61.87 40.54 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 35.48 61.87 35.71 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 27.64 61.87 27.87 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 22.81 61.87 23.04 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 14.97 61.87 15.2 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 10.14 61.87 10.37 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 60.96 2.3 61.87 2.53 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 49.675 -0.01 49.935 101.37 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 49.275 6.175 49.535 95.185 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 61.87 101.37 ;
      LAYER met1 ;
        RECT 0 -0.01 61.87 2.16 ;
        RECT 0 2.16 60.96 99.2 ;
        RECT 60.96 3.04 61.87 9.63 ;
        RECT 60.96 10.51 61.87 14.83 ;
        RECT 60.96 15.71 61.87 22.3 ;
        RECT 60.96 23.18 61.87 27.5 ;
        RECT 60.96 28.38 61.87 34.97 ;
        RECT 60.96 35.85 61.87 40.17 ;
        RECT 60.96 41.05 61.87 47.64 ;
        RECT 60.96 48.52 61.87 52.84 ;
        RECT 60.96 53.72 61.87 60.31 ;
        RECT 60.96 61.19 61.87 65.51 ;
        RECT 60.96 66.39 61.87 72.98 ;
        RECT 60.96 73.86 61.87 78.18 ;
        RECT 60.96 79.06 61.87 85.65 ;
        RECT 60.96 86.53 61.87 90.85 ;
        RECT 60.96 91.73 61.87 98.32 ;
        RECT 0 99.2 61.87 101.37 ;
      LAYER met2 ;
        RECT 0 -0.01 2.39 101.37 ;
        RECT 2.93 -0.01 3.31 101.37 ;
        RECT 3.85 -0.01 7.15 101.37 ;
        RECT 7.69 -0.01 49.535 6.035 ;
        RECT 50.075 -0.01 61.87 2.16 ;
        RECT 50.075 2.16 60.82 99.2 ;
        RECT 60.82 3.04 61.87 9.63 ;
        RECT 7.69 6.035 49.135 95.325 ;
        RECT 60.82 10.51 61.87 14.83 ;
        RECT 60.82 15.71 61.87 22.3 ;
        RECT 60.82 23.18 61.87 27.5 ;
        RECT 60.82 28.38 61.87 34.97 ;
        RECT 60.82 35.85 61.87 40.17 ;
        RECT 60.82 41.05 61.87 47.64 ;
        RECT 60.82 48.52 61.87 52.84 ;
        RECT 60.82 53.72 61.87 60.31 ;
        RECT 60.82 61.19 61.87 65.51 ;
        RECT 60.82 66.39 61.87 72.98 ;
        RECT 60.82 73.86 61.87 78.18 ;
        RECT 60.82 79.06 61.87 85.65 ;
        RECT 60.82 86.53 61.87 90.85 ;
        RECT 60.82 91.73 61.87 98.32 ;
        RECT 7.69 95.325 49.535 101.37 ;
        RECT 50.075 99.2 61.87 101.37 ;
        RECT 61.555 2.16 61.815 3.04 ;
        RECT 61.155 9.63 61.415 10.51 ;
        RECT 61.555 9.63 61.815 10.51 ;
        RECT 61.155 14.83 61.415 15.71 ;
        RECT 61.555 14.83 61.815 15.71 ;
        RECT 61.155 22.3 61.415 23.18 ;
        RECT 61.555 22.3 61.815 23.18 ;
        RECT 61.155 27.5 61.415 28.38 ;
        RECT 61.555 27.5 61.815 28.38 ;
        RECT 61.155 34.97 61.415 35.85 ;
        RECT 61.555 34.97 61.815 35.85 ;
        RECT 61.155 40.17 61.415 41.05 ;
        RECT 61.555 40.17 61.815 41.05 ;
        RECT 61.155 47.64 61.415 48.52 ;
        RECT 61.555 47.64 61.815 48.52 ;
        RECT 61.155 52.84 61.415 53.72 ;
        RECT 61.555 52.84 61.815 53.72 ;
        RECT 61.155 60.31 61.415 61.19 ;
        RECT 61.555 60.31 61.815 61.19 ;
        RECT 61.155 65.51 61.415 66.39 ;
        RECT 61.555 65.51 61.815 66.39 ;
        RECT 61.155 72.98 61.415 73.86 ;
        RECT 61.555 72.98 61.815 73.86 ;
        RECT 61.155 78.18 61.415 79.06 ;
        RECT 61.555 78.18 61.815 79.06 ;
        RECT 61.155 85.65 61.415 86.53 ;
        RECT 61.555 85.65 61.815 86.53 ;
        RECT 61.155 90.85 61.415 91.73 ;
        RECT 61.555 90.85 61.815 91.73 ;
        RECT 61.555 98.32 61.815 99.2 ;
  END
END sram8t_rowdec_16

END LIBRARY
