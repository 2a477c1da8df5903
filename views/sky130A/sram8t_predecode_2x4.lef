# sram8t_predecode_2x4, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_predecode_2x4
  CLASS BLOCK ;
  FOREIGN sram8t_predecode_2x4 0 0 ;
  ORIGIN 0 0.01 ;
  SIZE 11.97 BY 25.36 ;
  SYMMETRY X Y ;
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.45 0.07 3.71 25.27 ;
    END
  END A[1]
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.53 0.07 2.79 25.27 ;
    END
  END A[0]
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.29 0.07 7.55 25.27 ;
    END
  END EN
  PIN P[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.06 19.48 11.97 19.71 ;
    END
  END P[3]
  PIN P[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.06 18.3 11.97 18.53 ;
    END
  END P[2]
  PIN P[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.06 6.81 11.97 7.04 ;
    END
  END P[1]
  PIN P[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.06 5.63 11.97 5.86 ;
    END
  END P[0]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.455 -0.01 0.715 25.35 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.055 6.175 0.315 19.165 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0 -0.01 11.97 25.35 ;
      LAYER met1 ;
        RECT 0 -0.01 11.97 5.49 ;
        RECT 0 5.49 11.06 19.85 ;
        RECT 11.06 6 11.97 6.67 ;
        RECT 11.06 7.18 11.97 18.16 ;
        RECT 11.06 18.67 11.97 19.34 ;
        RECT 0 19.85 11.97 25.35 ;
      LAYER met2 ;
        RECT 0 -0.01 0.315 6.035 ;
        RECT 0.855 -0.01 2.39 25.35 ;
        RECT 2.93 -0.01 3.31 25.35 ;
        RECT 3.85 -0.01 7.15 25.35 ;
        RECT 7.69 -0.01 11.97 5.49 ;
        RECT 7.69 5.49 10.92 19.85 ;
        RECT 10.92 6 11.97 6.67 ;
        RECT 10.92 7.18 11.97 18.16 ;
        RECT 10.92 18.67 11.97 19.34 ;
        RECT 0 19.305 0.315 25.35 ;
        RECT 7.69 19.85 11.97 25.35 ;
        RECT 11.655 5.49 11.915 6 ;
        RECT 11.255 6.67 11.515 7.18 ;
        RECT 11.655 6.67 11.915 7.18 ;
        RECT 11.255 18.16 11.515 18.67 ;
        RECT 11.655 18.16 11.915 18.67 ;
        RECT 11.655 19.34 11.915 19.85 ;
  END
END sram8t_predecode_2x4

END LIBRARY
