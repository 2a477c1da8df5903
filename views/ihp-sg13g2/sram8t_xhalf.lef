# sram8t_xhalf, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_xhalf
  CLASS CORE ;
  FOREIGN sram8t_xhalf 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.49 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 1.28 0.745 1.88 ;
    END
  END G
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 0.29 1.11 2.37 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 1.49 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 1.49 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.55 ;
        RECT 0.355 2.11 0.565 3.19 ;
  END
END sram8t_xhalf

END LIBRARY
