VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cusp_tgpff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cusp_tgpff_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.79 0.695 2.05 ;
        RECT 0.695 1.84 1.375 2.05 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.505 1.84 8.185 2.05 ;
        RECT 8.185 1.79 8.345 2.05 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.925 0.97 12.605 1.18 ;
        RECT 12.605 0.53 12.765 2.44 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
        RECT 0.875 2.96 1.035 3.56 ;
        RECT 2.745 2.96 2.905 3.56 ;
        RECT 4.615 2.96 4.775 3.56 ;
        RECT 5.975 2.96 6.135 3.56 ;
        RECT 6.485 2.96 6.645 3.56 ;
        RECT 7.845 2.96 8.005 3.56 ;
        RECT 10.565 2.96 10.725 3.56 ;
        RECT 11.925 2.96 12.085 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0.875 0.22 1.035 0.79 ;
        RECT 2.745 0.22 2.905 0.79 ;
        RECT 4.615 0.22 4.775 0.79 ;
        RECT 6.485 0.22 6.645 0.79 ;
        RECT 8.525 0.22 8.685 0.79 ;
        RECT 11.925 0.22 12.085 0.79 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.92 0.355 2.44 ;
      RECT 0.355 1.36 1.215 1.52 ;
      RECT 1.215 1.31 1.375 1.57 ;
      RECT 1.555 0.92 1.715 2.44 ;
      RECT 1.715 1.36 2.405 1.52 ;
      RECT 2.065 0.92 2.225 1.18 ;
      RECT 2.065 2.18 2.225 2.44 ;
      RECT 2.225 0.97 2.745 1.13 ;
      RECT 2.225 2.23 2.905 2.39 ;
      RECT 2.405 1.31 2.565 1.57 ;
      RECT 2.745 0.97 2.905 2.23 ;
      RECT 2.905 1.36 3.085 1.52 ;
      RECT 3.085 1.31 3.245 1.57 ;
      RECT 3.425 0.92 3.585 2.44 ;
      RECT 3.585 1.84 4.275 2 ;
      RECT 3.935 0.92 4.095 1.18 ;
      RECT 3.935 2.18 4.095 2.44 ;
      RECT 4.095 0.97 4.615 1.13 ;
      RECT 4.095 2.23 4.775 2.39 ;
      RECT 4.275 1.79 4.435 2.05 ;
      RECT 4.615 0.97 5.635 1.13 ;
      RECT 4.615 1.13 4.775 2.23 ;
      RECT 5.295 2.18 5.455 2.44 ;
      RECT 5.455 2.23 6.135 2.39 ;
      RECT 5.635 0.97 5.795 1.57 ;
      RECT 5.975 0.92 6.135 2.23 ;
      RECT 6.135 1.36 6.825 1.52 ;
      RECT 6.825 0.58 7.505 0.74 ;
      RECT 6.825 0.74 6.985 1.57 ;
      RECT 7.165 0.92 7.325 2.62 ;
      RECT 7.165 2.62 9.205 2.78 ;
      RECT 7.505 0.58 7.665 0.97 ;
      RECT 7.505 0.97 7.845 1.13 ;
      RECT 7.845 0.53 8.005 0.79 ;
      RECT 7.845 0.97 8.005 1.52 ;
      RECT 8.005 0.58 8.345 0.74 ;
      RECT 8.005 1.36 8.865 1.52 ;
      RECT 8.185 0.74 8.345 1.13 ;
      RECT 8.345 0.97 9.205 1.13 ;
      RECT 8.525 2.18 8.685 2.44 ;
      RECT 8.685 2.23 9.025 2.39 ;
      RECT 8.865 1.31 9.025 1.57 ;
      RECT 8.865 1.84 9.025 2.23 ;
      RECT 9.025 1.84 9.365 2 ;
      RECT 9.205 0.97 9.365 1.84 ;
      RECT 9.205 2.23 9.545 2.39 ;
      RECT 9.205 2.39 9.365 2.78 ;
      RECT 9.205 2.96 9.365 3.22 ;
      RECT 9.365 0.97 10.565 1.13 ;
      RECT 9.365 3.01 9.885 3.17 ;
      RECT 9.545 1.31 9.705 1.36 ;
      RECT 9.545 1.36 10.905 1.52 ;
      RECT 9.545 1.52 9.705 1.57 ;
      RECT 9.545 1.84 10.225 2 ;
      RECT 9.545 2 9.705 2.39 ;
      RECT 9.885 0.53 10.045 0.79 ;
      RECT 9.885 2.62 10.045 3.17 ;
      RECT 10.045 0.58 11.585 0.74 ;
      RECT 10.045 2.62 11.745 2.78 ;
      RECT 10.225 1.79 10.385 2.05 ;
      RECT 10.565 0.92 10.725 1.18 ;
      RECT 10.565 1.52 10.725 2.23 ;
      RECT 10.565 2.23 11.245 2.39 ;
      RECT 10.905 0.97 11.245 1.13 ;
      RECT 10.905 1.13 11.065 1.52 ;
      RECT 11.245 0.92 11.405 1.18 ;
      RECT 11.245 2.18 11.405 2.44 ;
      RECT 11.585 0.58 11.745 2.62 ;
  END
END cusp_tgpff_1

END LIBRARY
