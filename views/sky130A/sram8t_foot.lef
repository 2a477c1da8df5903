# sram8t_foot, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_foot
  CLASS CORE ;
  FOREIGN sram8t_foot 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.615 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.805 9.615 4.035 ;
    END
  END RWL
  PIN RGND
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 0.865 9.615 2.555 ;
    END
  END RGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 9.615 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 9.615 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.65 0.085 0.82 2.25 ;
        RECT 1.51 0.085 1.68 2.25 ;
        RECT 2.37 0.085 2.54 2.25 ;
        RECT 3.23 0.085 3.4 2.25 ;
        RECT 4.09 0.085 4.26 2.25 ;
        RECT 4.95 0.085 5.12 2.25 ;
        RECT 5.81 0.085 5.98 2.25 ;
        RECT 6.67 0.085 6.84 2.25 ;
        RECT 7.53 0.085 7.7 2.25 ;
        RECT 8.39 0.085 8.56 2.25 ;
        RECT 9.25 0.085 9.42 2.25 ;
        RECT 1.08 0.22 1.25 4.925 ;
        RECT 1.94 0.22 2.11 2.25 ;
        RECT 2.8 0.22 2.97 2.25 ;
        RECT 3.66 0.22 3.83 2.25 ;
        RECT 4.52 0.22 4.69 2.25 ;
        RECT 5.38 0.22 5.55 2.25 ;
        RECT 6.24 0.22 6.41 2.25 ;
        RECT 7.1 0.22 7.27 2.25 ;
        RECT 7.96 0.22 8.13 2.25 ;
        RECT 8.82 0.22 8.99 2.25 ;
        RECT 0.185 2.705 0.355 4.005 ;
        RECT 0.65 3.575 0.82 6.25 ;
        RECT 1.51 3.575 1.68 6.25 ;
  END
END sram8t_foot

END LIBRARY
