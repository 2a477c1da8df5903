# sram8t_vcg_site, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE sram8t_vcg_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.005 BY 3.67 ;
END sram8t_vcg_site

END LIBRARY
