# sram8t_nand3, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_nand3
  CLASS CORE ;
  FOREIGN sram8t_nand3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.45 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.05 0.685 2.24 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 1.05 1.195 2.24 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 1.05 1.705 2.24 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 0.87 2.07 2.76 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 2.45 3.67 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 2.45 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.87 ;
        RECT 0.89 0.27 1.05 0.87 ;
        RECT 1.4 0.27 1.56 0.87 ;
        RECT 1.91 0.27 2.07 0.87 ;
        RECT 0.89 2.42 1.05 3.36 ;
        RECT 1.05 2.42 1.91 2.58 ;
        RECT 0.355 2.76 0.565 3.58 ;
        RECT 1.375 2.76 1.585 3.58 ;
        RECT 1.91 2.76 2.07 3.36 ;
  END
END sram8t_nand3

END LIBRARY
