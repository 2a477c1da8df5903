# sram8t_rowdec_32, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_32
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_32 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 67.67 BY 202.74 ;
  SYMMETRY X Y ;
  PIN WA[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.75 25.41 8.01 75.95 ;
    END
  END WA[4]
  PIN WA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 25.41 3.71 75.95 ;
    END
  END WA[3]
  PIN WA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 25.41 2.79 75.95 ;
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
        RECT 7.29 0.07 7.55 25.27 ;
    END
  END WEN
  PIN RA[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.75 101.43 8.01 151.97 ;
    END
  END RA[4]
  PIN RA[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 101.43 3.71 151.97 ;
    END
  END RA[3]
  PIN RA[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 101.43 2.79 151.97 ;
    END
  END RA[2]
  PIN RA[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 76.09 3.71 101.29 ;
    END
  END RA[1]
  PIN RA[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 76.09 2.79 101.29 ;
    END
  END RA[0]
  PIN REN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.29 76.09 7.55 101.29 ;
    END
  END REN
  PIN WWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 199.82 67.67 200.05 ;
    END
  END WWL[31]
  PIN WWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 192.72 67.67 192.95 ;
    END
  END WWL[30]
  PIN WWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 187.15 67.67 187.38 ;
    END
  END WWL[29]
  PIN WWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 180.05 67.67 180.28 ;
    END
  END WWL[28]
  PIN WWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 174.48 67.67 174.71 ;
    END
  END WWL[27]
  PIN WWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 167.38 67.67 167.61 ;
    END
  END WWL[26]
  PIN WWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 161.81 67.67 162.04 ;
    END
  END WWL[25]
  PIN WWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 154.71 67.67 154.94 ;
    END
  END WWL[24]
  PIN WWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 149.14 67.67 149.37 ;
    END
  END WWL[23]
  PIN WWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 142.04 67.67 142.27 ;
    END
  END WWL[22]
  PIN WWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 136.47 67.67 136.7 ;
    END
  END WWL[21]
  PIN WWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 129.37 67.67 129.6 ;
    END
  END WWL[20]
  PIN WWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 123.8 67.67 124.03 ;
    END
  END WWL[19]
  PIN WWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 116.7 67.67 116.93 ;
    END
  END WWL[18]
  PIN WWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 111.13 67.67 111.36 ;
    END
  END WWL[17]
  PIN WWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 104.03 67.67 104.26 ;
    END
  END WWL[16]
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 98.46 67.67 98.69 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 91.36 67.67 91.59 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 85.79 67.67 86.02 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 78.69 67.67 78.92 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 73.12 67.67 73.35 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 66.02 67.67 66.25 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 60.45 67.67 60.68 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 53.35 67.67 53.58 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 47.78 67.67 48.01 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 40.68 67.67 40.91 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 35.11 67.67 35.34 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 28.01 67.67 28.24 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 22.44 67.67 22.67 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 15.34 67.67 15.57 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 9.77 67.67 10 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 2.67 67.67 2.9 ;
    END
  END WWL[0]
  PIN RWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 200.19 67.67 200.42 ;
    END
  END RWL[31]
  PIN RWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 192.35 67.67 192.58 ;
    END
  END RWL[30]
  PIN RWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 187.52 67.67 187.75 ;
    END
  END RWL[29]
  PIN RWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 179.68 67.67 179.91 ;
    END
  END RWL[28]
  PIN RWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 174.85 67.67 175.08 ;
    END
  END RWL[27]
  PIN RWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 167.01 67.67 167.24 ;
    END
  END RWL[26]
  PIN RWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 162.18 67.67 162.41 ;
    END
  END RWL[25]
  PIN RWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 154.34 67.67 154.57 ;
    END
  END RWL[24]
  PIN RWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 149.51 67.67 149.74 ;
    END
  END RWL[23]
  PIN RWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 141.67 67.67 141.9 ;
    END
  END RWL[22]
  PIN RWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 136.84 67.67 137.07 ;
    END
  END RWL[21]
  PIN RWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 129 67.67 129.23 ;
    END
  END RWL[20]
  PIN RWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 124.17 67.67 124.4 ;
    END
  END RWL[19]
  PIN RWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 116.33 67.67 116.56 ;
    END
  END RWL[18]
  PIN RWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 111.5 67.67 111.73 ;
    END
  END RWL[17]
  PIN RWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 103.66 67.67 103.89 ;
    END
  END RWL[16]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 98.83 67.67 99.06 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 90.99 67.67 91.22 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 86.16 67.67 86.39 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 78.32 67.67 78.55 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 73.49 67.67 73.72 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 65.65 67.67 65.88 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 60.82 67.67 61.05 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 52.98 67.67 53.21 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 48.15 67.67 48.38 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 40.31 67.67 40.54 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 35.48 67.67 35.71 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 27.64 67.67 27.87 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 22.81 67.67 23.04 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 14.97 67.67 15.2 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 10.14 67.67 10.37 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 66.76 2.3 67.67 2.53 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 55.475 -0.01 55.735 202.73 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 55.075 6.175 55.335 196.545 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 67.67 202.73 ;
      LAYER met1 ;
        RECT 0 -0.01 67.67 2.16 ;
        RECT 0 2.16 66.76 200.56 ;
        RECT 66.76 3.04 67.67 9.63 ;
        RECT 66.76 10.51 67.67 14.83 ;
        RECT 66.76 15.71 67.67 22.3 ;
        RECT 66.76 23.18 67.67 27.5 ;
        RECT 66.76 28.38 67.67 34.97 ;
        RECT 66.76 35.85 67.67 40.17 ;
        RECT 66.76 41.05 67.67 47.64 ;
        RECT 66.76 48.52 67.67 52.84 ;
        RECT 66.76 53.72 67.67 60.31 ;
        RECT 66.76 61.19 67.67 65.51 ;
        RECT 66.76 66.39 67.67 72.98 ;
        RECT 66.76 73.86 67.67 78.18 ;
        RECT 66.76 79.06 67.67 85.65 ;
        RECT 66.76 86.53 67.67 90.85 ;
        RECT 66.76 91.73 67.67 98.32 ;
        RECT 66.76 99.2 67.67 103.52 ;
        RECT 66.76 104.4 67.67 110.99 ;
        RECT 66.76 111.87 67.67 116.19 ;
        RECT 66.76 117.07 67.67 123.66 ;
        RECT 66.76 124.54 67.67 128.86 ;
        RECT 66.76 129.74 67.67 136.33 ;
        RECT 66.76 137.21 67.67 141.53 ;
        RECT 66.76 142.41 67.67 149 ;
        RECT 66.76 149.88 67.67 154.2 ;
        RECT 66.76 155.08 67.67 161.67 ;
        RECT 66.76 162.55 67.67 166.87 ;
        RECT 66.76 167.75 67.67 174.34 ;
        RECT 66.76 175.22 67.67 179.54 ;
        RECT 66.76 180.42 67.67 187.01 ;
        RECT 66.76 187.89 67.67 192.21 ;
        RECT 66.76 193.09 67.67 199.68 ;
        RECT 0 200.56 67.67 202.73 ;
      LAYER met2 ;
        RECT 0 -0.01 2.39 152.11 ;
        RECT 2.93 -0.01 3.31 152.11 ;
        RECT 3.85 -0.01 7.15 101.43 ;
        RECT 7.69 -0.01 55.335 6.035 ;
        RECT 55.875 -0.01 67.67 2.16 ;
        RECT 55.875 2.16 66.62 200.56 ;
        RECT 66.62 3.04 67.67 9.63 ;
        RECT 7.69 6.035 54.935 25.27 ;
        RECT 66.62 10.51 67.67 14.83 ;
        RECT 66.62 15.71 67.67 22.3 ;
        RECT 66.62 23.18 67.67 27.5 ;
        RECT 8.15 25.27 54.935 152.11 ;
        RECT 7.15 25.41 7.61 75.95 ;
        RECT 66.62 28.38 67.67 34.97 ;
        RECT 66.62 35.85 67.67 40.17 ;
        RECT 66.62 41.05 67.67 47.64 ;
        RECT 66.62 48.52 67.67 52.84 ;
        RECT 66.62 53.72 67.67 60.31 ;
        RECT 66.62 61.19 67.67 65.51 ;
        RECT 66.62 66.39 67.67 72.98 ;
        RECT 66.62 73.86 67.67 78.18 ;
        RECT 7.69 76.09 8.15 101.29 ;
        RECT 66.62 79.06 67.67 85.65 ;
        RECT 66.62 86.53 67.67 90.85 ;
        RECT 66.62 91.73 67.67 98.32 ;
        RECT 66.62 99.2 67.67 103.52 ;
        RECT 3.85 101.43 7.61 152.11 ;
        RECT 66.62 104.4 67.67 110.99 ;
        RECT 66.62 111.87 67.67 116.19 ;
        RECT 66.62 117.07 67.67 123.66 ;
        RECT 66.62 124.54 67.67 128.86 ;
        RECT 66.62 129.74 67.67 136.33 ;
        RECT 66.62 137.21 67.67 141.53 ;
        RECT 66.62 142.41 67.67 149 ;
        RECT 66.62 149.88 67.67 154.2 ;
        RECT 0 152.11 54.935 196.685 ;
        RECT 66.62 155.08 67.67 161.67 ;
        RECT 66.62 162.55 67.67 166.87 ;
        RECT 66.62 167.75 67.67 174.34 ;
        RECT 66.62 175.22 67.67 179.54 ;
        RECT 66.62 180.42 67.67 187.01 ;
        RECT 66.62 187.89 67.67 192.21 ;
        RECT 66.62 193.09 67.67 199.68 ;
        RECT 0 196.685 55.335 202.73 ;
        RECT 55.875 200.56 67.67 202.73 ;
        RECT 67.355 2.16 67.615 3.04 ;
        RECT 66.955 9.63 67.215 10.51 ;
        RECT 67.355 9.63 67.615 10.51 ;
        RECT 66.955 14.83 67.215 15.71 ;
        RECT 67.355 14.83 67.615 15.71 ;
        RECT 66.955 22.3 67.215 23.18 ;
        RECT 67.355 22.3 67.615 23.18 ;
        RECT 66.955 27.5 67.215 28.38 ;
        RECT 67.355 27.5 67.615 28.38 ;
        RECT 66.955 34.97 67.215 35.85 ;
        RECT 67.355 34.97 67.615 35.85 ;
        RECT 66.955 40.17 67.215 41.05 ;
        RECT 67.355 40.17 67.615 41.05 ;
        RECT 66.955 47.64 67.215 48.52 ;
        RECT 67.355 47.64 67.615 48.52 ;
        RECT 66.955 52.84 67.215 53.72 ;
        RECT 67.355 52.84 67.615 53.72 ;
        RECT 66.955 60.31 67.215 61.19 ;
        RECT 67.355 60.31 67.615 61.19 ;
        RECT 66.955 65.51 67.215 66.39 ;
        RECT 67.355 65.51 67.615 66.39 ;
        RECT 66.955 72.98 67.215 73.86 ;
        RECT 67.355 72.98 67.615 73.86 ;
        RECT 66.955 78.18 67.215 79.06 ;
        RECT 67.355 78.18 67.615 79.06 ;
        RECT 66.955 85.65 67.215 86.53 ;
        RECT 67.355 85.65 67.615 86.53 ;
        RECT 66.955 90.85 67.215 91.73 ;
        RECT 67.355 90.85 67.615 91.73 ;
        RECT 66.955 98.32 67.215 99.2 ;
        RECT 67.355 98.32 67.615 99.2 ;
        RECT 66.955 103.52 67.215 104.4 ;
        RECT 67.355 103.52 67.615 104.4 ;
        RECT 66.955 110.99 67.215 111.87 ;
        RECT 67.355 110.99 67.615 111.87 ;
        RECT 66.955 116.19 67.215 117.07 ;
        RECT 67.355 116.19 67.615 117.07 ;
        RECT 66.955 123.66 67.215 124.54 ;
        RECT 67.355 123.66 67.615 124.54 ;
        RECT 66.955 128.86 67.215 129.74 ;
        RECT 67.355 128.86 67.615 129.74 ;
        RECT 66.955 136.33 67.215 137.21 ;
        RECT 67.355 136.33 67.615 137.21 ;
        RECT 66.955 141.53 67.215 142.41 ;
        RECT 67.355 141.53 67.615 142.41 ;
        RECT 66.955 149 67.215 149.88 ;
        RECT 67.355 149 67.615 149.88 ;
        RECT 66.955 154.2 67.215 155.08 ;
        RECT 67.355 154.2 67.615 155.08 ;
        RECT 66.955 161.67 67.215 162.55 ;
        RECT 67.355 161.67 67.615 162.55 ;
        RECT 66.955 166.87 67.215 167.75 ;
        RECT 67.355 166.87 67.615 167.75 ;
        RECT 66.955 174.34 67.215 175.22 ;
        RECT 67.355 174.34 67.615 175.22 ;
        RECT 66.955 179.54 67.215 180.42 ;
        RECT 67.355 179.54 67.615 180.42 ;
        RECT 66.955 187.01 67.215 187.89 ;
        RECT 67.355 187.01 67.615 187.89 ;
        RECT 66.955 192.21 67.215 193.09 ;
        RECT 67.355 192.21 67.615 193.09 ;
        RECT 67.355 199.68 67.615 200.56 ;
  END
END sram8t_rowdec_32

END LIBRARY
