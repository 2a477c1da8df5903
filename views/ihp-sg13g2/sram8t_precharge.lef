# sram8t_precharge, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_precharge
  CLASS CORE ;
  FOREIGN sram8t_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.67 BY 3.28 ;
  SYMMETRY X Y ;
  SITE sram8t_site ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.48 6.67 1.68 ;
    END
  END PRE_N
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.315 0 6.515 3.28 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.945 6.67 3.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 6.67 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 6.31 0.65 6.52 0.94 ;
        RECT 1.1 0.7 6.31 0.89 ;
        RECT 1.1 0.89 1.26 2.37 ;
        RECT 0.135 1.435 0.345 1.725 ;
        RECT -0.045 1.5 0.135 1.66 ;
        RECT 0.345 1.5 0.525 1.66 ;
        RECT 0.505 2.11 0.715 3.19 ;
        RECT 1.645 2.11 1.855 3.19 ;
      LAYER Metal2 ;
        RECT 6.27 0.545 6.56 1.045 ;
  END
END sram8t_precharge

END LIBRARY
