# sram8t_vcg_dummy_through, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_dummy_through
  CLASS CORE ;
  FOREIGN sram8t_vcg_dummy_through 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.83 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 3.805 5.83 4.035 ;
    END
  END RWL
  PIN RGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 0.865 5.83 2.555 ;
    END
  END RGND
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.66 0 1.92 6.335 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.22 0 2.48 6.335 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.42 0 5.68 6.335 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 5.83 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 5.83 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.24 0.085 0.41 0.885 ;
        RECT 3.73 0.085 3.9 0.885 ;
        RECT 0.67 0.215 0.84 0.54 ;
        RECT 3.3 0.215 3.47 5.985 ;
        RECT 4.335 0.355 4.505 2.045 ;
        RECT 5.465 0.355 5.635 2.045 ;
        RECT 0.84 0.37 1.445 0.54 ;
        RECT 1.705 0.37 1.875 2.4 ;
        RECT 2.265 0.37 2.435 2.4 ;
        RECT 2.695 0.37 3.3 0.54 ;
        RECT 0.67 0.54 0.84 5.985 ;
        RECT 1.275 0.54 1.445 2.4 ;
        RECT 2.695 0.54 2.865 2.4 ;
        RECT 0.33 2.725 0.5 3.265 ;
        RECT 3.64 2.725 3.81 3.265 ;
        RECT 4.625 3.015 4.795 3.345 ;
        RECT 1.905 3.465 2.235 3.635 ;
        RECT 0.24 3.615 0.41 6.25 ;
        RECT 3.73 3.615 3.9 6.25 ;
        RECT 5.095 3.835 5.425 4.005 ;
      LAYER met1 ;
        RECT 1.63 0.435 1.95 0.725 ;
        RECT 2.19 0.435 2.51 0.725 ;
        RECT 5.39 0.435 5.71 0.725 ;
        RECT 0.61 2.695 3.87 2.925 ;
        RECT 0.27 3.065 4.855 3.295 ;
        RECT 4.01 3.295 4.33 3.435 ;
        RECT 0.14 3.435 5.69 3.665 ;
      LAYER met2 ;
        RECT 4.04 0 4.3 3.525 ;
  END
END sram8t_vcg_dummy_through

END LIBRARY
