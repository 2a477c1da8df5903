# sram8t_xhalf, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_xhalf
  CLASS CORE ;
  FOREIGN sram8t_xhalf 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.08 BY 4.245 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.33 2.185 0.5 2.725 ;
    END
  END G
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.67 0.32 0.84 3.99 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.95 1.08 4.245 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.08 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.24 0.085 0.41 0.99 ;
        RECT 0.24 2.98 0.41 4.16 ;
  END
END sram8t_xhalf

END LIBRARY
