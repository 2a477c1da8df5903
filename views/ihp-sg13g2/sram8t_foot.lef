# sram8t_foot, ihp-sg13g2, written by frieze_tile.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram8t_foot
  CLASS CORE ;
  FOREIGN sram8t_foot 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.435 BY 3.67 ;
  SYMMETRY X Y ;
  SITE sram8t_vcg_site ;
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.895 25.435 3.095 ;
    END
  END RWL
  PIN RGND
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.255 25.435 1.455 ;
    END
  END RGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.335 25.435 3.67 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 25.435 0.335 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.565 0.09 2.775 1.17 ;
        RECT 3.585 0.09 3.795 1.17 ;
        RECT 4.605 0.09 4.815 1.17 ;
        RECT 5.625 0.09 5.835 1.17 ;
        RECT 6.645 0.09 6.855 1.17 ;
        RECT 7.665 0.09 7.875 1.17 ;
        RECT 8.685 0.09 8.895 1.17 ;
        RECT 9.705 0.09 9.915 1.17 ;
        RECT 10.725 0.09 10.935 1.17 ;
        RECT 11.745 0.09 11.955 1.17 ;
        RECT 12.765 0.09 12.975 1.17 ;
        RECT 13.785 0.09 13.995 1.17 ;
        RECT 14.805 0.09 15.015 1.17 ;
        RECT 15.825 0.09 16.035 1.17 ;
        RECT 16.845 0.09 17.055 1.17 ;
        RECT 17.865 0.09 18.075 1.17 ;
        RECT 18.885 0.09 19.095 1.17 ;
        RECT 19.905 0.09 20.115 1.17 ;
        RECT 20.925 0.09 21.135 1.17 ;
        RECT 21.945 0.09 22.155 1.17 ;
        RECT 22.965 0.09 23.175 1.17 ;
        RECT 23.985 0.09 24.195 1.17 ;
        RECT 24.925 0.09 25.135 0.97 ;
        RECT 3.1 0.27 3.26 1.21 ;
        RECT 4.12 0.27 4.28 1.21 ;
        RECT 5.14 0.27 5.3 1.21 ;
        RECT 6.16 0.27 6.32 1.21 ;
        RECT 7.18 0.27 7.34 1.21 ;
        RECT 8.2 0.27 8.36 1.21 ;
        RECT 9.22 0.27 9.38 1.21 ;
        RECT 10.24 0.27 10.4 1.21 ;
        RECT 11.26 0.27 11.42 1.21 ;
        RECT 12.28 0.27 12.44 1.21 ;
        RECT 13.3 0.27 13.46 1.21 ;
        RECT 14.32 0.27 14.48 1.21 ;
        RECT 15.34 0.27 15.5 1.21 ;
        RECT 16.36 0.27 16.52 1.21 ;
        RECT 17.38 0.27 17.54 1.21 ;
        RECT 18.4 0.27 18.56 1.21 ;
        RECT 19.42 0.27 19.58 1.21 ;
        RECT 20.44 0.27 20.6 1.21 ;
        RECT 21.46 0.27 21.62 1.21 ;
        RECT 22.48 0.27 22.64 1.21 ;
        RECT 23.5 0.27 23.66 1.21 ;
        RECT 1.035 1.21 1.245 1.5 ;
        RECT 2.055 1.21 2.265 1.5 ;
        RECT 3.075 1.21 3.285 1.5 ;
        RECT 4.095 1.21 4.305 1.5 ;
        RECT 5.115 1.21 5.325 1.5 ;
        RECT 6.135 1.21 6.345 1.5 ;
        RECT 7.155 1.21 7.365 1.5 ;
        RECT 8.175 1.21 8.385 1.5 ;
        RECT 9.195 1.21 9.405 1.5 ;
        RECT 10.215 1.21 10.425 1.5 ;
        RECT 11.235 1.21 11.445 1.5 ;
        RECT 12.255 1.21 12.465 1.5 ;
        RECT 13.275 1.21 13.485 1.5 ;
        RECT 14.295 1.21 14.505 1.5 ;
        RECT 15.315 1.21 15.525 1.5 ;
        RECT 16.335 1.21 16.545 1.5 ;
        RECT 17.355 1.21 17.565 1.5 ;
        RECT 18.375 1.21 18.585 1.5 ;
        RECT 19.395 1.21 19.605 1.5 ;
        RECT 20.415 1.21 20.625 1.5 ;
        RECT 21.435 1.21 21.645 1.5 ;
        RECT 22.455 1.21 22.665 1.5 ;
        RECT 23.475 1.21 23.685 1.5 ;
        RECT 1.06 1.5 1.22 3.36 ;
        RECT 2.08 1.5 2.24 3.36 ;
        RECT 0.16 1.695 0.32 2.85 ;
        RECT 0.525 2.48 0.735 3.58 ;
        RECT 1.545 2.48 1.755 3.58 ;
        RECT 4.885 2.5 5.045 2.85 ;
        RECT 8.965 2.5 9.125 2.85 ;
        RECT 13.045 2.5 13.205 2.85 ;
        RECT 17.125 2.5 17.285 2.85 ;
        RECT 21.205 2.5 21.365 2.85 ;
        RECT 0.135 2.85 0.345 3.14 ;
        RECT 4.86 2.85 5.07 3.14 ;
        RECT 8.94 2.85 9.15 3.14 ;
        RECT 13.02 2.85 13.23 3.14 ;
        RECT 17.1 2.85 17.31 3.14 ;
        RECT 21.18 2.85 21.39 3.14 ;
  END
END sram8t_foot

END LIBRARY
