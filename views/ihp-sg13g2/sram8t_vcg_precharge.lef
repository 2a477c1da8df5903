# sram8t_vcg_precharge, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_vcg_precharge
  CLASS CORE ;
  FOREIGN sram8t_vcg_precharge 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.67 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.87 6.67 2.07 ;
    END
  END PRE_N
  PIN RBL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.315 0 6.515 3.67 ;
    END
  END RBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 6.67 3.67 ;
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
        RECT 1.1 0.89 1.26 2.76 ;
        RECT 0.135 1.825 0.345 2.115 ;
        RECT -0.045 1.89 0.135 2.05 ;
        RECT 0.345 1.89 0.525 2.05 ;
        RECT 0.505 2.5 0.715 3.58 ;
        RECT 1.645 2.5 1.855 3.58 ;
      LAYER Metal2 ;
        RECT 6.27 0.545 6.56 1.045 ;
  END
END sram8t_vcg_precharge

END LIBRARY
