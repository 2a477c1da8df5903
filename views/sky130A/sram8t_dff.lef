# sram8t_dff, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_dff
  CLASS CORE ;
  FOREIGN sram8t_dff 0 0 ;
  ORIGIN 0 0 ;
  SIZE 18.22 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2 1.065 2.17 4.7 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.72 1.065 0.89 4.7 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.62 0.895 17.79 5.21 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 18.22 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 18.22 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.43 0.085 0.6 0.895 ;
        RECT 1.71 0.085 1.88 0.895 ;
        RECT 3.62 0.085 3.79 0.895 ;
        RECT 5.53 0.085 5.7 0.895 ;
        RECT 7.44 0.085 7.61 0.895 ;
        RECT 9.35 0.085 9.52 0.895 ;
        RECT 11.26 0.085 11.43 0.895 ;
        RECT 13.17 0.085 13.34 0.895 ;
        RECT 15.08 0.085 15.25 0.895 ;
        RECT 16.99 0.085 17.16 0.895 ;
        RECT 1.06 0.225 1.23 5.88 ;
        RECT 2.34 0.225 2.51 0.895 ;
        RECT 2.97 0.225 3.14 4.87 ;
        RECT 4.25 0.225 4.42 0.895 ;
        RECT 4.88 0.225 5.05 4.87 ;
        RECT 6.16 0.225 6.33 0.895 ;
        RECT 6.79 0.225 6.96 4.87 ;
        RECT 8.07 0.225 8.24 0.895 ;
        RECT 8.7 0.225 8.87 4.87 ;
        RECT 9.98 0.225 10.15 0.895 ;
        RECT 10.61 0.225 10.78 4.87 ;
        RECT 11.89 0.225 12.06 0.895 ;
        RECT 12.52 0.225 12.69 4.87 ;
        RECT 13.8 0.225 13.97 0.895 ;
        RECT 14.43 0.225 14.6 4.87 ;
        RECT 15.71 0.225 15.88 0.895 ;
        RECT 16.34 0.225 16.51 4.87 ;
        RECT 17.62 0.225 17.79 0.895 ;
        RECT 2.63 1.065 2.8 4.7 ;
        RECT 3.91 1.065 4.08 4.7 ;
        RECT 4.54 1.065 4.71 4.7 ;
        RECT 5.82 1.065 5.99 4.7 ;
        RECT 6.45 1.065 6.62 4.7 ;
        RECT 7.73 1.065 7.9 4.7 ;
        RECT 8.36 1.065 8.53 4.7 ;
        RECT 9.64 1.065 9.81 4.7 ;
        RECT 10.27 1.065 10.44 4.7 ;
        RECT 11.55 1.065 11.72 4.7 ;
        RECT 12.18 1.065 12.35 4.7 ;
        RECT 13.46 1.065 13.63 4.7 ;
        RECT 14.09 1.065 14.26 4.7 ;
        RECT 15.37 1.065 15.54 4.7 ;
        RECT 16 1.065 16.17 4.7 ;
        RECT 17.28 1.065 17.45 4.7 ;
        RECT 2.34 4.87 3.14 5.04 ;
        RECT 4.25 4.87 5.05 5.04 ;
        RECT 6.16 4.87 6.96 5.04 ;
        RECT 8.07 4.87 8.87 5.04 ;
        RECT 9.98 4.87 10.78 5.04 ;
        RECT 11.89 4.87 12.69 5.04 ;
        RECT 13.8 4.87 14.6 5.04 ;
        RECT 15.71 4.87 16.51 5.04 ;
        RECT 2.34 5.04 2.51 5.88 ;
        RECT 4.25 5.04 4.42 5.88 ;
        RECT 6.16 5.04 6.33 5.88 ;
        RECT 8.07 5.04 8.24 5.88 ;
        RECT 9.98 5.04 10.15 5.88 ;
        RECT 11.89 5.04 12.06 5.88 ;
        RECT 13.8 5.04 13.97 5.88 ;
        RECT 15.71 5.04 15.88 5.88 ;
        RECT 0.43 5.21 0.6 6.25 ;
        RECT 1.71 5.21 1.88 6.25 ;
        RECT 2.97 5.21 3.14 6.25 ;
        RECT 3.62 5.21 3.79 6.25 ;
        RECT 4.88 5.21 5.05 6.25 ;
        RECT 5.53 5.21 5.7 6.25 ;
        RECT 6.79 5.21 6.96 6.25 ;
        RECT 7.44 5.21 7.61 6.25 ;
        RECT 8.7 5.21 8.87 6.25 ;
        RECT 9.35 5.21 9.52 6.25 ;
        RECT 10.61 5.21 10.78 6.25 ;
        RECT 11.26 5.21 11.43 6.25 ;
        RECT 12.52 5.21 12.69 6.25 ;
        RECT 13.17 5.21 13.34 6.25 ;
        RECT 14.43 5.21 14.6 6.25 ;
        RECT 15.08 5.21 15.25 6.25 ;
        RECT 16.34 5.21 16.51 6.25 ;
        RECT 16.99 5.21 17.16 6.25 ;
        RECT 17.62 5.21 17.79 5.88 ;
      LAYER met1 ;
        RECT 0.66 1.215 12.41 1.445 ;
        RECT 14.03 1.215 17.51 1.445 ;
        RECT 1 1.585 4.77 1.815 ;
        RECT 6.39 1.585 11.78 1.815 ;
        RECT 12.46 1.585 15.6 1.815 ;
        RECT 2.91 1.955 6.05 2.185 ;
        RECT 6.73 1.955 9.87 2.185 ;
        RECT 10.55 1.955 13.69 2.185 ;
        RECT 14.37 1.955 16.23 2.185 ;
        RECT 4.82 2.325 7.96 2.555 ;
  END
END sram8t_dff

END LIBRARY
