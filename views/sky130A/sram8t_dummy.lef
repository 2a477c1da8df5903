# sram8t_dummy, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_dummy
  CLASS CORE ;
  FOREIGN sram8t_dummy 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.83 BY 3.46 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.81 0 2.07 3.46 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.37 0 2.63 3.46 ;
    END
  END WBLB
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.42 0 5.68 3.46 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.165 5.83 3.46 ;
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
        RECT 0.39 0.085 0.56 0.61 ;
        RECT 3.88 0.085 4.05 0.61 ;
        RECT 4.635 0.085 4.805 1.385 ;
        RECT 0.82 0.28 0.99 0.5 ;
        RECT 3.45 0.28 3.62 2.865 ;
        RECT 0.99 0.33 1.595 0.5 ;
        RECT 1.855 0.33 2.025 1.34 ;
        RECT 2.415 0.33 2.585 1.34 ;
        RECT 2.845 0.33 3.45 0.5 ;
        RECT 5.465 0.375 5.635 1.385 ;
        RECT 0.82 0.5 0.99 2.865 ;
        RECT 1.425 0.5 1.595 1.34 ;
        RECT 2.845 0.5 3.015 1.34 ;
        RECT 0.48 1.715 0.65 2.255 ;
        RECT 3.79 1.715 3.96 2.255 ;
        RECT 4.83 2.005 5 2.335 ;
        RECT 2.055 2.455 2.385 2.625 ;
        RECT 0.24 2.535 0.41 3.375 ;
        RECT 4.03 2.535 4.2 3.375 ;
        RECT 5.17 2.825 5.5 2.995 ;
      LAYER met1 ;
        RECT 4.16 0.295 4.39 2.795 ;
        RECT 1.78 0.435 2.1 0.725 ;
        RECT 2.34 0.435 2.66 0.725 ;
        RECT 5.39 0.435 5.71 0.725 ;
        RECT 0.76 1.685 4.02 1.915 ;
        RECT 0.42 2.055 4.16 2.285 ;
        RECT 4.39 2.055 5.06 2.285 ;
        RECT 0.14 2.425 4.16 2.655 ;
        RECT 4.39 2.425 5.69 2.655 ;
        RECT 0.14 2.795 5.69 3.025 ;
  END
END sram8t_dummy

END LIBRARY
