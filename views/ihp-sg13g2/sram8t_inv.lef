# sram8t_inv, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_inv
  CLASS CORE ;
  FOREIGN sram8t_inv 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.43 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 0.95 0.685 2.04 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 0.77 1.05 2.56 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 1.43 3.67 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 1.43 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.77 ;
        RECT 0.89 0.27 1.05 0.77 ;
        RECT 0.355 2.56 0.565 3.58 ;
        RECT 0.89 2.56 1.05 3.36 ;
  END
END sram8t_inv

END LIBRARY
