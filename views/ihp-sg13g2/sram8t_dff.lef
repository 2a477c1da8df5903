# sram8t_dff, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_dff
  CLASS CORE ;
  FOREIGN sram8t_dff 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.69 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.75 1.705 2.34 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 0.75 0.685 2.34 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.15 0.57 14.31 2.86 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 14.69 3.67 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 14.69 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.355 0.09 0.565 0.57 ;
        RECT 1.375 0.09 1.585 0.57 ;
        RECT 2.905 0.09 3.115 0.57 ;
        RECT 4.435 0.09 4.645 0.57 ;
        RECT 5.965 0.09 6.175 0.57 ;
        RECT 7.495 0.09 7.705 0.57 ;
        RECT 9.025 0.09 9.235 0.57 ;
        RECT 10.555 0.09 10.765 0.57 ;
        RECT 12.085 0.09 12.295 0.57 ;
        RECT 13.615 0.09 13.825 0.57 ;
        RECT 0.89 0.27 1.05 1.21 ;
        RECT 1.84 0.27 2.14 0.57 ;
        RECT 2.42 0.27 2.58 1.62 ;
        RECT 3.37 0.27 3.67 0.57 ;
        RECT 3.95 0.27 4.11 2.03 ;
        RECT 4.9 0.27 5.2 0.57 ;
        RECT 5.48 0.27 5.64 1.62 ;
        RECT 6.43 0.27 6.73 0.57 ;
        RECT 7.01 0.27 7.17 1.21 ;
        RECT 7.96 0.27 8.26 0.57 ;
        RECT 8.54 0.27 8.7 1.62 ;
        RECT 9.49 0.27 9.79 0.57 ;
        RECT 10.07 0.27 10.23 1.21 ;
        RECT 11.02 0.27 11.32 0.57 ;
        RECT 11.6 0.27 11.76 1.62 ;
        RECT 12.55 0.27 12.85 0.57 ;
        RECT 13.13 0.27 13.29 0.8 ;
        RECT 14.15 0.27 14.31 0.57 ;
        RECT 2.055 0.75 2.215 1.21 ;
        RECT 3.075 0.75 3.235 1.62 ;
        RECT 3.585 0.75 3.745 1.21 ;
        RECT 4.605 0.75 4.765 1.62 ;
        RECT 5.115 0.75 5.275 1.21 ;
        RECT 6.135 0.75 6.295 2.03 ;
        RECT 6.645 0.75 6.805 1.62 ;
        RECT 7.665 0.75 7.825 1.62 ;
        RECT 8.175 0.75 8.335 0.8 ;
        RECT 9.195 0.75 9.355 1.21 ;
        RECT 9.705 0.75 9.865 0.8 ;
        RECT 10.725 0.75 10.885 1.62 ;
        RECT 11.235 0.75 11.395 0.8 ;
        RECT 12.255 0.75 12.415 1.21 ;
        RECT 12.765 0.75 12.925 1.62 ;
        RECT 13.785 0.75 13.945 0.8 ;
        RECT 0.5 0.8 0.525 1.09 ;
        RECT 0.685 0.8 0.71 1.09 ;
        RECT 8.15 0.8 8.36 1.09 ;
        RECT 9.68 0.8 9.89 1.09 ;
        RECT 11.21 0.8 11.42 1.09 ;
        RECT 13.105 0.8 13.315 1.09 ;
        RECT 13.76 0.8 13.97 1.09 ;
        RECT 8.175 1.09 8.335 2.34 ;
        RECT 9.705 1.09 9.865 2.34 ;
        RECT 11.235 1.09 11.395 2.34 ;
        RECT 13.13 1.09 13.29 2.52 ;
        RECT 13.785 1.09 13.945 2.34 ;
        RECT 0.865 1.21 1.075 1.5 ;
        RECT 2.03 1.21 2.24 1.5 ;
        RECT 3.56 1.21 3.77 1.5 ;
        RECT 5.09 1.21 5.3 1.5 ;
        RECT 6.985 1.21 7.195 1.5 ;
        RECT 9.17 1.21 9.38 1.5 ;
        RECT 10.045 1.21 10.255 1.5 ;
        RECT 12.23 1.21 12.44 1.5 ;
        RECT 0.89 1.5 1.05 3.36 ;
        RECT 2.055 1.5 2.215 2.34 ;
        RECT 3.585 1.5 3.745 2.34 ;
        RECT 5.115 1.5 5.275 2.34 ;
        RECT 7.01 1.5 7.17 2.68 ;
        RECT 9.195 1.5 9.355 2.34 ;
        RECT 10.07 1.5 10.23 2.68 ;
        RECT 12.255 1.5 12.415 2.34 ;
        RECT 2.395 1.62 2.605 1.91 ;
        RECT 3.05 1.62 3.26 1.91 ;
        RECT 4.58 1.62 4.79 1.91 ;
        RECT 5.455 1.62 5.665 1.91 ;
        RECT 6.62 1.62 6.83 1.91 ;
        RECT 7.64 1.62 7.85 1.91 ;
        RECT 8.515 1.62 8.725 1.91 ;
        RECT 10.7 1.62 10.91 1.91 ;
        RECT 11.575 1.62 11.785 1.91 ;
        RECT 12.74 1.62 12.95 1.91 ;
        RECT 2.42 1.91 2.58 2.52 ;
        RECT 3.075 1.91 3.235 2.34 ;
        RECT 4.605 1.91 4.765 2.34 ;
        RECT 5.48 1.91 5.64 2.52 ;
        RECT 6.645 1.91 6.805 2.34 ;
        RECT 7.665 1.91 7.825 2.34 ;
        RECT 8.54 1.91 8.7 2.52 ;
        RECT 10.725 1.91 10.885 2.34 ;
        RECT 11.6 1.91 11.76 2.52 ;
        RECT 12.765 1.91 12.925 2.34 ;
        RECT 3.925 2.03 4.135 2.32 ;
        RECT 6.11 2.03 6.32 2.32 ;
        RECT 3.95 2.32 4.11 2.68 ;
        RECT 6.135 2.32 6.295 2.34 ;
        RECT 1.91 2.52 2.07 3.36 ;
        RECT 2.07 2.52 2.58 2.68 ;
        RECT 3.44 2.52 3.6 3.36 ;
        RECT 3.6 2.52 3.95 2.68 ;
        RECT 4.97 2.52 5.13 3.36 ;
        RECT 5.13 2.52 5.64 2.68 ;
        RECT 6.5 2.52 7.01 2.68 ;
        RECT 8.03 2.52 8.19 3.36 ;
        RECT 8.19 2.52 8.7 2.68 ;
        RECT 9.56 2.52 10.07 2.68 ;
        RECT 11.09 2.52 11.25 3.36 ;
        RECT 11.25 2.52 11.76 2.68 ;
        RECT 12.62 2.52 13.29 2.68 ;
        RECT 6.5 2.68 6.66 3.36 ;
        RECT 9.56 2.68 9.72 3.36 ;
        RECT 12.62 2.68 12.78 3.36 ;
        RECT 0.355 2.86 0.565 3.58 ;
        RECT 1.375 2.86 1.585 3.58 ;
        RECT 2.395 2.86 2.605 3.58 ;
        RECT 2.905 2.86 3.115 3.58 ;
        RECT 3.925 2.86 4.135 3.58 ;
        RECT 4.435 2.86 4.645 3.58 ;
        RECT 5.455 2.86 5.665 3.58 ;
        RECT 5.965 2.86 6.175 3.58 ;
        RECT 6.985 2.86 7.195 3.58 ;
        RECT 7.495 2.86 7.705 3.58 ;
        RECT 8.515 2.86 8.725 3.58 ;
        RECT 9.025 2.86 9.235 3.58 ;
        RECT 10.045 2.86 10.255 3.58 ;
        RECT 10.555 2.86 10.765 3.58 ;
        RECT 11.575 2.86 11.785 3.58 ;
        RECT 12.085 2.86 12.295 3.58 ;
        RECT 13.105 2.86 13.315 3.58 ;
        RECT 13.615 2.86 13.825 3.58 ;
        RECT 14.15 2.86 14.31 3.36 ;
      LAYER Metal2 ;
        RECT 0.46 0.845 9.93 1.045 ;
        RECT 11.17 0.845 14.01 1.045 ;
        RECT 0.825 1.255 3.81 1.455 ;
        RECT 5.05 1.255 9.42 1.455 ;
        RECT 10.005 1.255 12.48 1.455 ;
        RECT 2.355 1.665 4.83 1.865 ;
        RECT 5.415 1.665 7.89 1.865 ;
        RECT 8.475 1.665 10.95 1.865 ;
        RECT 11.535 1.665 12.99 1.865 ;
        RECT 3.885 2.075 6.36 2.275 ;
  END
END sram8t_dff

END LIBRARY
