# sram8t_inv, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_inv
  CLASS CORE ;
  FOREIGN sram8t_inv 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.66 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.72 1.16 0.89 4.32 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.06 0.99 1.23 4.83 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 1.66 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 1.66 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.43 0.085 0.6 0.99 ;
        RECT 1.06 0.32 1.23 0.99 ;
        RECT 0.43 4.83 0.6 6.25 ;
        RECT 1.06 4.83 1.23 5.84 ;
  END
END sram8t_inv

END LIBRARY
