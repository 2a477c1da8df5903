# sram8t_precharge, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_precharge
  CLASS CORE ;
  FOREIGN sram8t_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.83 BY 3.46 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 1.87 5.83 2.1 ;
    END
  END PRE_N
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.42 0 5.68 3.46 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 3.165 5.83 3.46 ;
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
        RECT 1.28 0.665 1.45 2.865 ;
        RECT 2.54 0.665 2.71 2.865 ;
        RECT 0.105 1.9 0.435 2.07 ;
        RECT 0.65 2.535 0.82 3.375 ;
        RECT 1.91 2.535 2.08 3.375 ;
        RECT 3.17 2.535 3.34 3.375 ;
      LAYER met1 ;
        RECT 5.39 0.435 5.71 0.725 ;
  END
END sram8t_precharge

END LIBRARY
