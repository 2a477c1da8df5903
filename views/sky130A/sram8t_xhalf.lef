# sram8t_xhalf, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_xhalf
  CLASS CORE ;
  FOREIGN sram8t_xhalf 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.08 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.33 2.725 0.5 3.265 ;
    END
  END G
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.67 0.215 0.84 5.985 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 1.08 6.335 ;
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
        RECT 0.24 0.085 0.41 0.885 ;
        RECT 0.24 3.615 0.41 6.25 ;
  END
END sram8t_xhalf

END LIBRARY
