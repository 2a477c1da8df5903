# sram8t_rowdec_32, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_rowdec_32
  CLASS BLOCK ;
  FOREIGN sram8t_rowdec_32 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 70.19 BY 202.74 ;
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
        RECT 69.28 199.82 70.19 200.05 ;
    END
  END WWL[31]
  PIN WWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 192.72 70.19 192.95 ;
    END
  END WWL[30]
  PIN WWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 187.15 70.19 187.38 ;
    END
  END WWL[29]
  PIN WWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 180.05 70.19 180.28 ;
    END
  END WWL[28]
  PIN WWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 174.48 70.19 174.71 ;
    END
  END WWL[27]
  PIN WWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 167.38 70.19 167.61 ;
    END
  END WWL[26]
  PIN WWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 161.81 70.19 162.04 ;
    END
  END WWL[25]
  PIN WWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 154.71 70.19 154.94 ;
    END
  END WWL[24]
  PIN WWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 149.14 70.19 149.37 ;
    END
  END WWL[23]
  PIN WWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 142.04 70.19 142.27 ;
    END
  END WWL[22]
  PIN WWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 136.47 70.19 136.7 ;
    END
  END WWL[21]
  PIN WWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 129.37 70.19 129.6 ;
    END
  END WWL[20]
  PIN WWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 123.8 70.19 124.03 ;
    END
  END WWL[19]
  PIN WWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 116.7 70.19 116.93 ;
    END
  END WWL[18]
  PIN WWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 111.13 70.19 111.36 ;
    END
  END WWL[17]
  PIN WWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 104.03 70.19 104.26 ;
    END
  END WWL[16]
  PIN WWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 98.46 70.19 98.69 ;
    END
  END WWL[15]
  PIN WWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 91.36 70.19 91.59 ;
    END
  END WWL[14]
  PIN WWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 85.79 70.19 86.02 ;
    END
  END WWL[13]
  PIN WWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 78.69 70.19 78.92 ;
    END
  END WWL[12]
  PIN WWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 73.12 70.19 73.35 ;
    END
  END WWL[11]
  PIN WWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 66.02 70.19 66.25 ;
    END
  END WWL[10]
  PIN WWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 60.45 70.19 60.68 ;
    END
  END WWL[9]
  PIN WWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 53.35 70.19 53.58 ;
    END
  END WWL[8]
  PIN WWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 47.78 70.19 48.01 ;
    END
  END WWL[7]
  PIN WWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 40.68 70.19 40.91 ;
    END
  END WWL[6]
  PIN WWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 35.11 70.19 35.34 ;
    END
  END WWL[5]
  PIN WWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 28.01 70.19 28.24 ;
    END
  END WWL[4]
  PIN WWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 22.44 70.19 22.67 ;
    END
  END WWL[3]
  PIN WWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 15.34 70.19 15.57 ;
    END
  END WWL[2]
  PIN WWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 9.77 70.19 10 ;
    END
  END WWL[1]
  PIN WWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 2.67 70.19 2.9 ;
    END
  END WWL[0]
  PIN RWL[31]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 200.19 70.19 200.42 ;
    END
  END RWL[31]
  PIN RWL[30]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 192.35 70.19 192.58 ;
    END
  END RWL[30]
  PIN RWL[29]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 187.52 70.19 187.75 ;
    END
  END RWL[29]
  PIN RWL[28]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 179.68 70.19 179.91 ;
    END
  END RWL[28]
  PIN RWL[27]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 174.85 70.19 175.08 ;
    END
  END RWL[27]
  PIN RWL[26]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 167.01 70.19 167.24 ;
    END
  END RWL[26]
  PIN RWL[25]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 162.18 70.19 162.41 ;
    END
  END RWL[25]
  PIN RWL[24]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 154.34 70.19 154.57 ;
    END
  END RWL[24]
  PIN RWL[23]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 149.51 70.19 149.74 ;
    END
  END RWL[23]
  PIN RWL[22]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 141.67 70.19 141.9 ;
    END
  END RWL[22]
  PIN RWL[21]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 136.84 70.19 137.07 ;
    END
  END RWL[21]
  PIN RWL[20]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 129 70.19 129.23 ;
    END
  END RWL[20]
  PIN RWL[19]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 124.17 70.19 124.4 ;
    END
  END RWL[19]
  PIN RWL[18]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 116.33 70.19 116.56 ;
    END
  END RWL[18]
  PIN RWL[17]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 111.5 70.19 111.73 ;
    END
  END RWL[17]
  PIN RWL[16]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 103.66 70.19 103.89 ;
    END
  END RWL[16]
  PIN RWL[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 98.83 70.19 99.06 ;
    END
  END RWL[15]
  PIN RWL[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 90.99 70.19 91.22 ;
    END
  END RWL[14]
  PIN RWL[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 86.16 70.19 86.39 ;
    END
  END RWL[13]
  PIN RWL[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 78.32 70.19 78.55 ;
    END
  END RWL[12]
  PIN RWL[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 73.49 70.19 73.72 ;
    END
  END RWL[11]
  PIN RWL[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 65.65 70.19 65.88 ;
    END
  END RWL[10]
  PIN RWL[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 60.82 70.19 61.05 ;
    END
  END RWL[9]
  PIN RWL[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 52.98 70.19 53.21 ;
    END
  END RWL[8]
  PIN RWL[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 48.15 70.19 48.38 ;
    END
  END RWL[7]
  PIN RWL[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 40.31 70.19 40.54 ;
    END
  END RWL[6]
  PIN RWL[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 35.48 70.19 35.71 ;
    END
  END RWL[5]
  PIN RWL[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 27.64 70.19 27.87 ;
    END
  END RWL[4]
  PIN RWL[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 22.81 70.19 23.04 ;
    END
  END RWL[3]
  PIN RWL[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 14.97 70.19 15.2 ;
    END
  END RWL[2]
  PIN RWL[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 10.14 70.19 10.37 ;
    END
  END RWL[1]
  PIN RWL[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 69.28 2.3 70.19 2.53 ;
    END
  END RWL[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 57.995 -0.01 58.255 202.73 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 57.595 6.175 57.855 196.545 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 70.19 202.73 ;
      LAYER met1 ;
        RECT 0 -0.01 70.19 2.16 ;
        RECT 0 2.16 69.28 200.56 ;
        RECT 69.28 3.04 70.19 9.63 ;
        RECT 69.28 10.51 70.19 14.83 ;
        RECT 69.28 15.71 70.19 22.3 ;
        RECT 69.28 23.18 70.19 27.5 ;
        RECT 69.28 28.38 70.19 34.97 ;
        RECT 69.28 35.85 70.19 40.17 ;
        RECT 69.28 41.05 70.19 47.64 ;
        RECT 69.28 48.52 70.19 52.84 ;
        RECT 69.28 53.72 70.19 60.31 ;
        RECT 69.28 61.19 70.19 65.51 ;
        RECT 69.28 66.39 70.19 72.98 ;
        RECT 69.28 73.86 70.19 78.18 ;
        RECT 69.28 79.06 70.19 85.65 ;
        RECT 69.28 86.53 70.19 90.85 ;
        RECT 69.28 91.73 70.19 98.32 ;
        RECT 69.28 99.2 70.19 103.52 ;
        RECT 69.28 104.4 70.19 110.99 ;
        RECT 69.28 111.87 70.19 116.19 ;
        RECT 69.28 117.07 70.19 123.66 ;
        RECT 69.28 124.54 70.19 128.86 ;
        RECT 69.28 129.74 70.19 136.33 ;
        RECT 69.28 137.21 70.19 141.53 ;
        RECT 69.28 142.41 70.19 149 ;
        RECT 69.28 149.88 70.19 154.2 ;
        RECT 69.28 155.08 70.19 161.67 ;
        RECT 69.28 162.55 70.19 166.87 ;
        RECT 69.28 167.75 70.19 174.34 ;
        RECT 69.28 175.22 70.19 179.54 ;
        RECT 69.28 180.42 70.19 187.01 ;
        RECT 69.28 187.89 70.19 192.21 ;
        RECT 69.28 193.09 70.19 199.68 ;
        RECT 0 200.56 70.19 202.73 ;
      LAYER met2 ;
        RECT 0 -0.01 2.39 152.11 ;
        RECT 2.93 -0.01 3.31 152.11 ;
        RECT 3.85 -0.01 7.15 101.43 ;
        RECT 7.69 -0.01 57.855 6.035 ;
        RECT 58.395 -0.01 70.19 2.16 ;
        RECT 58.395 2.16 69.14 200.56 ;
        RECT 69.14 3.04 70.19 9.63 ;
        RECT 7.69 6.035 57.455 25.27 ;
        RECT 69.14 10.51 70.19 14.83 ;
        RECT 69.14 15.71 70.19 22.3 ;
        RECT 69.14 23.18 70.19 27.5 ;
        RECT 8.15 25.27 57.455 152.11 ;
        RECT 7.15 25.41 7.61 75.95 ;
        RECT 69.14 28.38 70.19 34.97 ;
        RECT 69.14 35.85 70.19 40.17 ;
        RECT 69.14 41.05 70.19 47.64 ;
        RECT 69.14 48.52 70.19 52.84 ;
        RECT 69.14 53.72 70.19 60.31 ;
        RECT 69.14 61.19 70.19 65.51 ;
        RECT 69.14 66.39 70.19 72.98 ;
        RECT 69.14 73.86 70.19 78.18 ;
        RECT 7.69 76.09 8.15 101.29 ;
        RECT 69.14 79.06 70.19 85.65 ;
        RECT 69.14 86.53 70.19 90.85 ;
        RECT 69.14 91.73 70.19 98.32 ;
        RECT 69.14 99.2 70.19 103.52 ;
        RECT 3.85 101.43 7.61 152.11 ;
        RECT 69.14 104.4 70.19 110.99 ;
        RECT 69.14 111.87 70.19 116.19 ;
        RECT 69.14 117.07 70.19 123.66 ;
        RECT 69.14 124.54 70.19 128.86 ;
        RECT 69.14 129.74 70.19 136.33 ;
        RECT 69.14 137.21 70.19 141.53 ;
        RECT 69.14 142.41 70.19 149 ;
        RECT 69.14 149.88 70.19 154.2 ;
        RECT 0 152.11 57.455 196.685 ;
        RECT 69.14 155.08 70.19 161.67 ;
        RECT 69.14 162.55 70.19 166.87 ;
        RECT 69.14 167.75 70.19 174.34 ;
        RECT 69.14 175.22 70.19 179.54 ;
        RECT 69.14 180.42 70.19 187.01 ;
        RECT 69.14 187.89 70.19 192.21 ;
        RECT 69.14 193.09 70.19 199.68 ;
        RECT 0 196.685 57.855 202.73 ;
        RECT 58.395 200.56 70.19 202.73 ;
        RECT 69.875 2.16 70.135 3.04 ;
        RECT 69.475 9.63 69.735 10.51 ;
        RECT 69.875 9.63 70.135 10.51 ;
        RECT 69.475 14.83 69.735 15.71 ;
        RECT 69.875 14.83 70.135 15.71 ;
        RECT 69.475 22.3 69.735 23.18 ;
        RECT 69.875 22.3 70.135 23.18 ;
        RECT 69.475 27.5 69.735 28.38 ;
        RECT 69.875 27.5 70.135 28.38 ;
        RECT 69.475 34.97 69.735 35.85 ;
        RECT 69.875 34.97 70.135 35.85 ;
        RECT 69.475 40.17 69.735 41.05 ;
        RECT 69.875 40.17 70.135 41.05 ;
        RECT 69.475 47.64 69.735 48.52 ;
        RECT 69.875 47.64 70.135 48.52 ;
        RECT 69.475 52.84 69.735 53.72 ;
        RECT 69.875 52.84 70.135 53.72 ;
        RECT 69.475 60.31 69.735 61.19 ;
        RECT 69.875 60.31 70.135 61.19 ;
        RECT 69.475 65.51 69.735 66.39 ;
        RECT 69.875 65.51 70.135 66.39 ;
        RECT 69.475 72.98 69.735 73.86 ;
        RECT 69.875 72.98 70.135 73.86 ;
        RECT 69.475 78.18 69.735 79.06 ;
        RECT 69.875 78.18 70.135 79.06 ;
        RECT 69.475 85.65 69.735 86.53 ;
        RECT 69.875 85.65 70.135 86.53 ;
        RECT 69.475 90.85 69.735 91.73 ;
        RECT 69.875 90.85 70.135 91.73 ;
        RECT 69.475 98.32 69.735 99.2 ;
        RECT 69.875 98.32 70.135 99.2 ;
        RECT 69.475 103.52 69.735 104.4 ;
        RECT 69.875 103.52 70.135 104.4 ;
        RECT 69.475 110.99 69.735 111.87 ;
        RECT 69.875 110.99 70.135 111.87 ;
        RECT 69.475 116.19 69.735 117.07 ;
        RECT 69.875 116.19 70.135 117.07 ;
        RECT 69.475 123.66 69.735 124.54 ;
        RECT 69.875 123.66 70.135 124.54 ;
        RECT 69.475 128.86 69.735 129.74 ;
        RECT 69.875 128.86 70.135 129.74 ;
        RECT 69.475 136.33 69.735 137.21 ;
        RECT 69.875 136.33 70.135 137.21 ;
        RECT 69.475 141.53 69.735 142.41 ;
        RECT 69.875 141.53 70.135 142.41 ;
        RECT 69.475 149 69.735 149.88 ;
        RECT 69.875 149 70.135 149.88 ;
        RECT 69.475 154.2 69.735 155.08 ;
        RECT 69.875 154.2 70.135 155.08 ;
        RECT 69.475 161.67 69.735 162.55 ;
        RECT 69.875 161.67 70.135 162.55 ;
        RECT 69.475 166.87 69.735 167.75 ;
        RECT 69.875 166.87 70.135 167.75 ;
        RECT 69.475 174.34 69.735 175.22 ;
        RECT 69.875 174.34 70.135 175.22 ;
        RECT 69.475 179.54 69.735 180.42 ;
        RECT 69.875 179.54 70.135 180.42 ;
        RECT 69.475 187.01 69.735 187.89 ;
        RECT 69.875 187.01 70.135 187.89 ;
        RECT 69.475 192.21 69.735 193.09 ;
        RECT 69.875 192.21 70.135 193.09 ;
        RECT 69.875 199.68 70.135 200.56 ;
  END
END sram8t_rowdec_32

END LIBRARY
