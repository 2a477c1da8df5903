# sram8t_vcg_tap, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_tap
  CLASS CORE ;
  FOREIGN sram8t_vcg_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.22 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 1.22 3.67 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 1.22 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.505 0.09 0.715 0.97 ;
        RECT 0.505 2.45 0.715 3.58 ;
  END
END sram8t_vcg_tap

END LIBRARY
