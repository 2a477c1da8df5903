# sram8t_precharge, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_precharge
  CLASS CORE ;
  FOREIGN sram8t_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.53 BY 4.245 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.34 5.53 2.57 ;
    END
  END PRE_N
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.12 0 5.38 4.245 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.95 5.53 4.245 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 5.53 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 1.28 0.495 5.335 0.665 ;
        RECT 1.28 0.665 1.45 3.425 ;
        RECT 2.54 0.665 2.71 3.425 ;
        RECT 0.105 2.37 0.435 2.54 ;
        RECT 0.65 3.095 0.82 4.16 ;
        RECT 1.91 3.095 2.08 4.16 ;
      LAYER met1 ;
        RECT 5.09 0.435 5.41 0.725 ;
  END
END sram8t_precharge

END LIBRARY
