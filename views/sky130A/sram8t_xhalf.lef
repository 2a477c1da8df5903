# sram8t_xhalf, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_xhalf
  CLASS CORE ;
  FOREIGN sram8t_xhalf 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.23 BY 3.46 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.48 1.715 0.65 2.255 ;
    END
  END G
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.82 0.28 0.99 2.865 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.165 1.23 3.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.23 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.39 0.085 0.56 0.61 ;
        RECT 0.24 2.535 0.41 3.375 ;
  END
END sram8t_xhalf

END LIBRARY
