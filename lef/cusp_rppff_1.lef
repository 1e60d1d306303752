VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cusp_rppff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cusp_rppff_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.79 0.68 2.05 ;
        RECT 0.68 1.84 1.36 2.05 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8 1.79 8.68 2 ;
        RECT 8.68 1.79 8.84 2.05 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.74 0.92 11.9 1.52 ;
        RECT 11.74 2.57 11.9 2.83 ;
        RECT 11.9 1.31 12.42 1.52 ;
        RECT 11.9 2.62 12.58 2.78 ;
        RECT 12.42 1.31 12.58 2.62 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 0.86 2.96 1.02 3.56 ;
        RECT 2.9 2.96 3.06 3.56 ;
        RECT 3.58 2.96 3.74 3.56 ;
        RECT 5.62 2.96 5.78 3.56 ;
        RECT 6.98 2.96 7.14 3.56 ;
        RECT 9.02 2.96 9.18 3.56 ;
        RECT 12.42 2.96 12.58 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0.86 0.22 1.02 0.79 ;
        RECT 2.9 0.22 3.06 0.79 ;
        RECT 3.58 0.22 3.74 0.79 ;
        RECT 6.98 0.22 7.14 0.79 ;
        RECT 8.34 0.22 8.5 0.79 ;
        RECT 11.06 0.22 11.22 0.79 ;
        RECT 12.42 0.22 12.58 0.79 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.92 0.34 2.44 ;
      RECT 0.34 1.36 1.2 1.52 ;
      RECT 1.2 1.31 1.36 1.57 ;
      RECT 1.54 0.92 1.7 2.83 ;
      RECT 1.7 2.62 6.64 2.78 ;
      RECT 1.88 0.58 2.56 0.74 ;
      RECT 1.88 0.74 2.04 1.57 ;
      RECT 2.22 0.92 2.38 2.44 ;
      RECT 2.38 1.84 3.24 2 ;
      RECT 2.56 0.58 2.72 0.97 ;
      RECT 2.56 0.97 3.92 1.13 ;
      RECT 3.24 1.79 3.4 2.05 ;
      RECT 3.58 1.36 3.74 2.23 ;
      RECT 3.58 2.23 4.26 2.39 ;
      RECT 3.74 1.36 4.42 1.52 ;
      RECT 3.92 0.58 5.96 0.74 ;
      RECT 3.92 0.74 4.08 1.13 ;
      RECT 3.92 1.79 4.08 2.05 ;
      RECT 4.08 1.84 4.94 2 ;
      RECT 4.26 0.92 4.42 1.36 ;
      RECT 4.26 2.18 4.42 2.44 ;
      RECT 4.42 0.97 4.94 1.13 ;
      RECT 4.94 0.97 5.1 1.36 ;
      RECT 4.94 1.36 5.28 1.52 ;
      RECT 4.94 1.84 5.1 2.44 ;
      RECT 5.28 1.31 5.44 1.57 ;
      RECT 5.62 0.92 5.78 1.52 ;
      RECT 5.78 1.36 6.98 1.52 ;
      RECT 5.96 0.58 6.12 0.97 ;
      RECT 5.96 0.97 8.68 1.13 ;
      RECT 6.3 1.52 6.46 2.44 ;
      RECT 6.64 1.79 6.8 2.78 ;
      RECT 6.98 1.36 7.14 1.84 ;
      RECT 6.98 1.84 7.32 2 ;
      RECT 7.32 1.79 7.48 2.78 ;
      RECT 7.48 2.62 9.36 2.78 ;
      RECT 7.66 0.92 7.82 0.97 ;
      RECT 7.66 1.13 7.82 2.44 ;
      RECT 8.34 2.18 8.5 2.44 ;
      RECT 8.5 2.23 9.7 2.39 ;
      RECT 8.68 0.58 9.52 0.74 ;
      RECT 8.68 0.74 8.84 1.13 ;
      RECT 9.02 0.92 9.18 2.23 ;
      RECT 9.36 0.74 9.52 1.57 ;
      RECT 9.36 2.62 9.52 3.01 ;
      RECT 9.36 3.01 10.72 3.17 ;
      RECT 9.7 0.92 9.86 1.84 ;
      RECT 9.7 1.84 12.08 2 ;
      RECT 9.7 2.23 9.86 2.78 ;
      RECT 9.86 2.62 10.72 2.78 ;
      RECT 10.04 0.97 10.2 1.57 ;
      RECT 10.04 2 10.2 2.23 ;
      RECT 10.04 2.23 10.38 2.39 ;
      RECT 10.2 0.97 11.4 1.13 ;
      RECT 10.38 2.18 10.54 2.44 ;
      RECT 10.72 2.23 11.06 2.39 ;
      RECT 10.72 2.39 10.88 2.78 ;
      RECT 10.72 2.96 10.88 3.22 ;
      RECT 11.06 2.18 11.22 2.44 ;
      RECT 11.4 0.58 12.08 0.74 ;
      RECT 11.4 0.74 11.56 1.13 ;
      RECT 12.08 0.58 12.24 0.97 ;
      RECT 12.08 0.97 13.1 1.13 ;
      RECT 12.08 1.79 12.24 2.05 ;
      RECT 13.1 0.92 13.26 2.44 ;
  END
END cusp_rppff_1

END LIBRARY
