# sram8t_precharge, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_precharge
  CLASS CORE ;
  FOREIGN sram8t_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.83 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.88 5.83 3.11 ;
    END
  END PRE_N
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.42 0 5.68 6.335 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 5.83 6.335 ;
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
        RECT 1.28 0.495 5.635 0.665 ;
        RECT 1.28 0.665 1.45 3.965 ;
        RECT 2.54 0.665 2.71 3.965 ;
        RECT 0.105 2.91 0.435 3.08 ;
        RECT 0.65 3.635 0.82 6.25 ;
        RECT 1.91 3.635 2.08 6.25 ;
        RECT 3.17 3.635 3.34 6.25 ;
      LAYER met1 ;
        RECT 5.39 0.435 5.71 0.725 ;
  END
END sram8t_precharge

END LIBRARY
