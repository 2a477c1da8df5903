# sram8t_predecode_3x8, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_3x8
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_3x8 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 14.09 BY 50.7 ;
  SYMMETRY X Y ;
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.75 0.07 8.01 50.61 ;
    END
  END A[2]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 0.07 3.71 50.61 ;
    END
  END A[1]
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 0.07 2.79 50.61 ;
    END
  END A[0]
  PIN P[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 44.82 14.09 45.05 ;
    END
  END P[7]
  PIN P[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 43.64 14.09 43.87 ;
    END
  END P[6]
  PIN P[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 32.15 14.09 32.38 ;
    END
  END P[5]
  PIN P[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 30.6 14.09 30.83 ;
    END
  END P[4]
  PIN P[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 19.48 14.09 19.71 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 18.3 14.09 18.53 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 6.81 14.09 7.04 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.18 5.63 14.09 5.86 ;
    END
  END P[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.455 -0.01 0.715 50.69 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.055 6.175 0.315 44.505 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 14.09 50.69 ;
      LAYER met1 ;
        RECT 0 -0.01 14.09 5.49 ;
        RECT 0 5.49 13.18 45.19 ;
        RECT 13.18 6 14.09 6.67 ;
        RECT 13.18 7.18 14.09 18.16 ;
        RECT 13.18 18.67 14.09 19.34 ;
        RECT 13.18 19.85 14.09 30.46 ;
        RECT 13.18 30.97 14.09 32.01 ;
        RECT 13.18 32.52 14.09 43.5 ;
        RECT 13.18 44.01 14.09 44.68 ;
        RECT 0 45.19 14.09 50.69 ;
      LAYER met2 ;
        RECT 0 -0.01 0.315 6.035 ;
        RECT 0.855 -0.01 2.39 50.69 ;
        RECT 2.93 -0.01 3.31 50.69 ;
        RECT 3.85 -0.01 7.61 50.69 ;
        RECT 8.15 -0.01 14.09 5.49 ;
        RECT 8.15 5.49 13.04 45.19 ;
        RECT 13.04 6 14.09 6.67 ;
        RECT 13.04 7.18 14.09 18.16 ;
        RECT 13.04 18.67 14.09 19.34 ;
        RECT 13.04 19.85 14.09 30.46 ;
        RECT 13.04 30.97 14.09 32.01 ;
        RECT 13.04 32.52 14.09 43.5 ;
        RECT 13.04 44.01 14.09 44.68 ;
        RECT 0 44.645 0.315 50.69 ;
        RECT 8.15 45.19 14.09 50.69 ;
        RECT 13.775 5.49 14.035 6 ;
        RECT 13.375 6.67 13.635 7.18 ;
        RECT 13.775 6.67 14.035 7.18 ;
        RECT 13.375 18.16 13.635 18.67 ;
        RECT 13.775 18.16 14.035 18.67 ;
        RECT 13.375 19.34 13.635 19.85 ;
        RECT 13.775 19.34 14.035 19.85 ;
        RECT 13.375 30.46 13.635 30.97 ;
        RECT 13.775 30.46 14.035 30.97 ;
        RECT 13.375 32.01 13.635 32.52 ;
        RECT 13.775 32.01 14.035 32.52 ;
        RECT 13.375 43.5 13.635 44.01 ;
        RECT 13.775 43.5 14.035 44.01 ;
        RECT 13.775 44.68 14.035 45.19 ;
  END
END sram8t_predecode_3x8

END LIBRARY
