# sram8t_nand2, sky130A, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_nand2
  CLASS CORE ;
  FOREIGN sram8t_nand2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.29 BY 6.335 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.72 1.16 0.89 4.45 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.35 1.16 1.52 4.45 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.69 0.99 1.86 4.79 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.04 2.29 6.335 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 2.29 0.295 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT 0.43 0.085 0.6 0.99 ;
        RECT 1.06 0.32 1.23 0.99 ;
        RECT 1.69 0.32 1.86 0.99 ;
        RECT 1.06 4.62 1.69 4.79 ;
        RECT 1.06 4.79 1.23 5.97 ;
        RECT 0.43 4.96 0.6 6.25 ;
        RECT 1.69 4.96 1.86 6.25 ;
  END
END sram8t_nand2

END LIBRARY
