# sram8t_vcg_tap, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_tap
  CLASS CORE ;
  FOREIGN sram8t_vcg_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.77 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 0.77 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 0.77 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.3 0.085 0.47 2.4 ;
        RECT 0.3 3.64 0.47 6.25 ;
  END
END sram8t_vcg_tap

END LIBRARY
