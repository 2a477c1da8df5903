# sram8t_foot, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_foot
  CLASS CORE ;
  FOREIGN sram8t_foot 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.49 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.805 21.49 4.035 ;
    END
  END RWL
  PIN RGND
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 0.865 21.49 2.555 ;
    END
  END RGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 21.49 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 21.49 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 3.1 0.085 3.27 2.72 ;
        RECT 3.96 0.085 4.13 2.72 ;
        RECT 4.82 0.085 4.99 2.72 ;
        RECT 5.68 0.085 5.85 2.72 ;
        RECT 6.54 0.085 6.71 2.72 ;
        RECT 7.4 0.085 7.57 2.72 ;
        RECT 8.26 0.085 8.43 2.72 ;
        RECT 9.12 0.085 9.29 2.72 ;
        RECT 9.98 0.085 10.15 2.72 ;
        RECT 10.84 0.085 11.01 2.72 ;
        RECT 11.7 0.085 11.87 2.72 ;
        RECT 12.56 0.085 12.73 2.72 ;
        RECT 13.42 0.085 13.59 2.72 ;
        RECT 14.28 0.085 14.45 2.72 ;
        RECT 15.14 0.085 15.31 2.72 ;
        RECT 16 0.085 16.17 2.72 ;
        RECT 16.86 0.085 17.03 2.72 ;
        RECT 17.72 0.085 17.89 2.72 ;
        RECT 18.58 0.085 18.75 2.72 ;
        RECT 19.44 0.085 19.61 2.72 ;
        RECT 20.3 0.085 20.47 2.72 ;
        RECT 21.065 0.085 21.235 2.4 ;
        RECT 3.53 0.35 3.7 2.72 ;
        RECT 4.39 0.35 4.56 2.72 ;
        RECT 5.25 0.35 5.42 2.72 ;
        RECT 6.11 0.35 6.28 2.72 ;
        RECT 6.97 0.35 7.14 2.72 ;
        RECT 7.83 0.35 8 2.72 ;
        RECT 8.69 0.35 8.86 2.72 ;
        RECT 9.55 0.35 9.72 2.72 ;
        RECT 10.41 0.35 10.58 2.72 ;
        RECT 11.27 0.35 11.44 2.72 ;
        RECT 12.13 0.35 12.3 2.72 ;
        RECT 12.99 0.35 13.16 2.72 ;
        RECT 13.85 0.35 14.02 2.72 ;
        RECT 14.71 0.35 14.88 2.72 ;
        RECT 15.57 0.35 15.74 2.72 ;
        RECT 16.43 0.35 16.6 2.72 ;
        RECT 17.29 0.35 17.46 2.72 ;
        RECT 18.15 0.35 18.32 2.72 ;
        RECT 19.01 0.35 19.18 2.72 ;
        RECT 19.87 0.35 20.04 2.72 ;
        RECT 1.28 1.625 1.45 5.985 ;
        RECT 2.54 1.625 2.71 5.985 ;
        RECT 0.185 3.005 0.355 4.005 ;
        RECT 0.65 3.615 0.82 6.25 ;
        RECT 1.91 3.615 2.08 6.25 ;
        RECT 5.465 3.835 5.635 4.635 ;
        RECT 9.765 3.835 9.935 4.635 ;
        RECT 14.065 3.835 14.235 4.635 ;
        RECT 18.365 3.835 18.535 4.635 ;
  END
END sram8t_foot

END LIBRARY
