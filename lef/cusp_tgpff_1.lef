VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cusp_tgpff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cusp_tgpff_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 1.31 1.02 2.31 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.74 1.31 8.9 2.31 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.835 0.55 9.995 3.17 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.92 4 ;
        RECT 1.225 2.26 1.385 3.56 ;
        RECT 3.195 2.22 3.355 3.56 ;
        RECT 5.165 2.31 5.325 3.56 ;
        RECT 6.625 2.31 6.785 3.56 ;
        RECT 7.135 2.26 7.295 3.56 ;
        RECT 9.105 2.23 9.265 3.56 ;
        RECT 12.535 2.22 12.695 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 1.225 0.22 1.385 1.075 ;
        RECT 3.195 0.22 3.355 1.2 ;
        RECT 5.165 0.22 5.325 1.075 ;
        RECT 7.135 0.22 7.295 1.075 ;
        RECT 9.105 0.22 9.265 1.15 ;
        RECT 12.535 0.22 12.695 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.47 1.775 0.68 2.065 ;
      RECT 0.495 0.88 0.655 1.775 ;
      RECT 0.495 2.065 0.655 2.57 ;
      RECT 1.565 1.775 1.775 2.065 ;
      RECT 1.59 2.065 1.75 2.255 ;
      RECT 1.93 2.195 2.14 2.485 ;
      RECT 1.955 0.815 2.115 2.195 ;
      RECT 1.955 2.485 2.115 2.86 ;
      RECT 2.44 1.775 2.65 2.065 ;
      RECT 2.465 0.94 2.625 1.775 ;
      RECT 2.465 2.065 2.625 2.48 ;
      RECT 2.805 2.195 3.015 2.485 ;
      RECT 2.83 1.79 2.99 2.195 ;
      RECT 3.535 1.775 3.745 2.065 ;
      RECT 3.56 2.065 3.72 2.255 ;
      RECT 3.9 1.295 4.11 1.585 ;
      RECT 3.925 0.94 4.085 1.295 ;
      RECT 3.925 1.585 4.085 2.48 ;
      RECT 4.41 0.875 4.62 1.165 ;
      RECT 4.435 1.165 4.595 2.48 ;
      RECT 4.775 1.295 4.985 1.585 ;
      RECT 4.8 1.585 4.96 1.775 ;
      RECT 5.505 2.195 5.715 2.485 ;
      RECT 5.53 1.79 5.69 2.195 ;
      RECT 5.87 1.295 6.08 1.585 ;
      RECT 5.87 1.775 6.08 2.065 ;
      RECT 5.895 1.585 6.055 1.775 ;
      RECT 5.895 2.065 6.055 2.57 ;
      RECT 6.235 0.875 6.445 1.165 ;
      RECT 6.26 1.165 6.42 1.57 ;
      RECT 6.6 1.775 6.81 2.065 ;
      RECT 6.625 0.815 6.785 1.775 ;
      RECT 7.475 1.775 7.685 2.065 ;
      RECT 7.5 2.065 7.66 2.255 ;
      RECT 7.84 0.875 8.05 1.165 ;
      RECT 7.84 2.195 8.05 2.485 ;
      RECT 7.865 0.815 8.025 0.875 ;
      RECT 7.865 1.165 8.025 2.195 ;
      RECT 7.865 2.485 8.025 2.86 ;
      RECT 8.35 0.455 8.56 0.745 ;
      RECT 8.375 0.745 8.535 2.57 ;
      RECT 9.445 2.615 9.655 2.905 ;
      RECT 9.47 1.79 9.63 2.615 ;
      RECT 10.32 0.455 10.53 0.745 ;
      RECT 10.345 0.745 10.505 2.57 ;
      RECT 10.685 0.875 10.895 1.165 ;
      RECT 10.685 1.775 10.895 2.065 ;
      RECT 10.71 1.165 10.87 1.57 ;
      RECT 10.71 2.065 10.87 2.255 ;
      RECT 11.05 2.615 11.26 2.905 ;
      RECT 11.075 0.815 11.235 2.615 ;
      RECT 11.415 1.295 11.625 1.585 ;
      RECT 11.415 2.195 11.625 2.485 ;
      RECT 11.44 1.105 11.6 1.295 ;
      RECT 11.44 1.79 11.6 2.195 ;
      RECT 12.145 1.775 12.355 2.065 ;
      RECT 12.17 2.065 12.33 2.255 ;
      RECT 12.875 2.615 13.085 2.905 ;
      RECT 12.9 1.79 13.06 2.615 ;
      RECT 13.24 1.775 13.45 2.065 ;
      RECT 13.265 0.94 13.425 1.775 ;
      RECT 13.265 2.065 13.425 2.48 ;
    LAYER Metal2 ;
      RECT 0.43 1.82 1.815 2.02 ;
      RECT 1.89 2.24 5.755 2.44 ;
      RECT 2.4 1.82 3.785 2.02 ;
      RECT 3.86 1.34 5.025 1.54 ;
      RECT 4.37 0.92 6.485 1.12 ;
      RECT 5.83 1.34 11.665 1.54 ;
      RECT 5.83 1.82 10.935 2.02 ;
      RECT 7.8 0.92 10.935 1.12 ;
      RECT 7.8 2.24 11.665 2.44 ;
      RECT 8.31 0.5 10.57 0.7 ;
      RECT 9.405 2.66 13.125 2.86 ;
      RECT 12.105 1.82 13.49 2.02 ;
  END
END cusp_tgpff_1

END LIBRARY
