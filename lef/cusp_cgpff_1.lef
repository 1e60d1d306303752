VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cusp_cgpff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cusp_cgpff_1 0 0 ;
  SIZE 24.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.74 1.79 0.9 2.05 ;
        RECT 0.9 1.84 1.58 2.05 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.53 0.97 7.21 1.18 ;
        RECT 7.21 0.97 7.37 1.57 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.23 1.36 8.505 1.52 ;
        RECT 8.505 1.335 8.57 1.545 ;
        RECT 8.57 1.31 8.73 1.57 ;
        RECT 8.73 1.335 8.795 1.545 ;
        RECT 21.955 1.335 22.245 1.545 ;
        RECT 22.02 0.97 22.18 1.335 ;
        RECT 22.18 0.97 22.7 1.13 ;
        RECT 22.7 0.58 23.54 0.74 ;
        RECT 22.7 0.74 22.86 1.13 ;
        RECT 23.04 0.53 23.2 0.58 ;
        RECT 23.04 0.74 23.2 0.79 ;
        RECT 23.04 2.18 23.2 2.23 ;
        RECT 23.04 2.23 23.88 2.44 ;
        RECT 23.38 0.74 23.54 1.13 ;
        RECT 23.54 0.97 23.88 1.13 ;
        RECT 23.72 1.13 23.88 2.23 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 24.96 4 ;
        RECT 1.08 2.96 1.24 3.56 ;
        RECT 3.01 2.96 3.17 3.56 ;
        RECT 4.26 2.96 4.42 3.56 ;
        RECT 5.51 2.96 5.67 3.56 ;
        RECT 10.78 2.96 10.94 3.56 ;
        RECT 12.16 2.96 12.32 3.56 ;
        RECT 14.88 2.96 15.04 3.56 ;
        RECT 15.56 2.96 15.72 3.56 ;
        RECT 17.6 2.96 17.76 3.56 ;
        RECT 18.96 2.96 19.12 3.56 ;
        RECT 20.32 2.96 20.48 3.56 ;
        RECT 23.72 2.96 23.88 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 1.08 0.22 1.24 0.79 ;
        RECT 3.01 0.22 3.17 0.79 ;
        RECT 4.26 0.22 4.42 0.79 ;
        RECT 8.23 0.22 8.39 0.79 ;
        RECT 10.1 0.22 10.26 0.79 ;
        RECT 12.16 0.22 12.32 0.79 ;
        RECT 14.88 0.22 15.04 0.79 ;
        RECT 15.56 0.22 15.72 0.79 ;
        RECT 18.96 0.22 19.12 0.79 ;
        RECT 22.36 0.22 22.52 0.79 ;
        RECT 23.72 0.22 23.88 0.79 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.92 0.56 2.44 ;
      RECT 0.56 1.36 1.42 1.52 ;
      RECT 1.42 1.31 1.58 1.57 ;
      RECT 1.76 0.58 2.64 0.74 ;
      RECT 1.76 0.74 1.92 2.44 ;
      RECT 2.27 0.92 2.43 1.18 ;
      RECT 2.27 2.18 2.43 2.44 ;
      RECT 2.43 0.97 2.64 1.13 ;
      RECT 2.43 2.23 2.8 2.39 ;
      RECT 2.64 0.53 2.8 0.79 ;
      RECT 2.64 0.97 2.8 2.23 ;
      RECT 2.8 1.36 3.38 1.52 ;
      RECT 3.38 1.31 3.54 1.57 ;
      RECT 3.75 0.92 3.91 2.44 ;
      RECT 3.91 1.36 4.63 1.52 ;
      RECT 4.63 1.31 4.79 1.57 ;
      RECT 5 0.58 6.01 0.74 ;
      RECT 5 0.74 5.16 2.44 ;
      RECT 5.51 0.92 5.67 2.23 ;
      RECT 5.51 2.23 6.19 2.39 ;
      RECT 5.85 0.74 6.01 1.84 ;
      RECT 5.85 1.84 6.53 2 ;
      RECT 6.19 0.53 6.35 1.36 ;
      RECT 6.19 1.36 6.87 1.52 ;
      RECT 6.19 2.18 6.35 3.01 ;
      RECT 6.19 3.01 10.035 3.17 ;
      RECT 6.53 1.79 6.69 2.05 ;
      RECT 6.87 0.53 7.03 0.79 ;
      RECT 6.87 1.36 7.03 2.62 ;
      RECT 6.87 2.62 10.44 2.78 ;
      RECT 7.03 0.58 8.05 0.74 ;
      RECT 7.89 0.74 8.05 1.13 ;
      RECT 7.89 1.79 8.05 2.05 ;
      RECT 8.05 0.97 8.57 1.13 ;
      RECT 8.05 1.84 8.23 2 ;
      RECT 8.165 2.205 8.455 2.415 ;
      RECT 8.23 1.84 8.39 2.205 ;
      RECT 8.57 0.58 9.59 0.74 ;
      RECT 8.57 0.74 8.73 1.13 ;
      RECT 9.25 0.97 10.44 1.13 ;
      RECT 9.25 1.13 9.41 1.57 ;
      RECT 9.59 0.53 9.75 0.79 ;
      RECT 10.035 2.985 10.325 3.195 ;
      RECT 10.1 1.13 10.26 2.44 ;
      RECT 10.44 0.58 10.715 0.765 ;
      RECT 10.44 0.765 10.6 1.13 ;
      RECT 10.44 1.84 11.13 2 ;
      RECT 10.44 2 10.6 2.78 ;
      RECT 10.715 0.555 10.78 0.765 ;
      RECT 10.78 0.53 10.94 0.79 ;
      RECT 10.94 0.555 11.005 0.765 ;
      RECT 11.13 1.36 11.29 2 ;
      RECT 11.29 1.36 11.64 1.52 ;
      RECT 11.415 2.985 11.705 3.195 ;
      RECT 11.48 0.92 11.64 1.36 ;
      RECT 11.48 1.84 12.5 2 ;
      RECT 11.48 2 11.64 2.985 ;
      RECT 11.82 1.31 11.98 1.57 ;
      RECT 11.98 1.36 13 1.52 ;
      RECT 12.095 2.205 12.385 2.415 ;
      RECT 12.16 2.415 12.32 2.62 ;
      RECT 12.16 2.62 12.5 2.78 ;
      RECT 12.5 0.97 12.66 1.36 ;
      RECT 12.5 1.79 12.66 2.05 ;
      RECT 12.5 2.62 12.66 3.01 ;
      RECT 12.5 3.01 13.115 3.17 ;
      RECT 12.66 0.97 12.84 1.13 ;
      RECT 12.84 0.92 13 1.18 ;
      RECT 12.84 1.52 13 2.83 ;
      RECT 13 0.97 13.52 1.13 ;
      RECT 13 2.62 13.86 2.78 ;
      RECT 13.115 2.985 13.405 3.195 ;
      RECT 13.52 0.92 13.68 1.18 ;
      RECT 13.52 1.84 15.22 2 ;
      RECT 13.52 2 13.68 2.44 ;
      RECT 13.86 0.58 14.02 1.57 ;
      RECT 13.86 2.23 14.135 2.415 ;
      RECT 13.86 2.415 14.02 2.78 ;
      RECT 13.86 2.96 14.02 3.22 ;
      RECT 14.02 0.58 14.54 0.74 ;
      RECT 14.02 3.01 14.7 3.17 ;
      RECT 14.135 2.205 14.2 2.415 ;
      RECT 14.2 0.92 14.36 1.84 ;
      RECT 14.2 2.18 14.36 2.44 ;
      RECT 14.36 2.205 14.425 2.415 ;
      RECT 14.54 0.58 14.7 0.97 ;
      RECT 14.54 0.97 16.06 1.13 ;
      RECT 14.54 2.62 14.7 3.01 ;
      RECT 14.7 2.62 15.9 2.78 ;
      RECT 15.22 1.79 15.38 2.05 ;
      RECT 15.56 1.36 15.72 2.23 ;
      RECT 15.56 2.23 16.24 2.39 ;
      RECT 15.72 1.36 16.4 1.52 ;
      RECT 15.9 0.58 16.06 0.97 ;
      RECT 15.9 1.79 16.06 2.05 ;
      RECT 15.9 2.62 16.06 3.17 ;
      RECT 16.06 0.58 18.62 0.74 ;
      RECT 16.06 1.84 16.74 2 ;
      RECT 16.06 3.01 17.42 3.17 ;
      RECT 16.24 0.92 16.4 1.36 ;
      RECT 16.24 2.18 16.4 2.44 ;
      RECT 16.4 0.97 17.26 1.13 ;
      RECT 16.58 2 16.74 2.23 ;
      RECT 16.58 2.23 16.92 2.39 ;
      RECT 16.92 2.18 17.08 2.44 ;
      RECT 17.26 0.97 17.42 1.57 ;
      RECT 17.26 2.62 17.42 3.01 ;
      RECT 17.42 2.62 18.44 2.78 ;
      RECT 17.535 2.205 17.825 2.415 ;
      RECT 17.6 0.92 17.76 1.52 ;
      RECT 17.6 1.84 17.94 2 ;
      RECT 17.6 2 17.76 2.205 ;
      RECT 17.76 1.36 18.28 1.52 ;
      RECT 17.94 1.79 18.1 2.05 ;
      RECT 18.28 1.36 18.44 2.62 ;
      RECT 18.44 1.84 19.3 2 ;
      RECT 18.62 0.58 18.78 0.97 ;
      RECT 18.62 0.97 19.64 1.13 ;
      RECT 19.3 1.79 19.46 2.05 ;
      RECT 19.575 2.985 19.865 3.195 ;
      RECT 19.64 0.92 19.8 2.44 ;
      RECT 19.8 1.36 20.66 1.52 ;
      RECT 19.865 2.985 20.14 3.17 ;
      RECT 19.915 0.555 20.205 0.765 ;
      RECT 19.98 0.765 20.14 0.97 ;
      RECT 19.98 0.97 20.66 1.13 ;
      RECT 19.98 2.62 20.14 2.985 ;
      RECT 20.14 2.62 22.7 2.78 ;
      RECT 20.32 0.92 20.48 0.97 ;
      RECT 20.32 1.13 20.48 1.18 ;
      RECT 20.66 0.58 21.5 0.74 ;
      RECT 20.66 0.74 20.82 1.13 ;
      RECT 20.66 1.31 20.82 1.57 ;
      RECT 21 0.92 21.16 2.62 ;
      RECT 21.34 0.74 21.5 1.84 ;
      RECT 21.34 1.84 22.02 2 ;
      RECT 21.34 2.23 21.68 2.39 ;
      RECT 21.34 2.39 21.5 2.62 ;
      RECT 21.34 2.96 21.5 3.22 ;
      RECT 21.5 3.01 23.2 3.17 ;
      RECT 21.68 2.18 21.84 2.44 ;
      RECT 22.02 1.84 22.18 2.23 ;
      RECT 22.02 2.23 22.36 2.39 ;
      RECT 22.36 2.18 22.52 2.44 ;
      RECT 22.7 1.84 23.38 2 ;
      RECT 22.7 2 22.86 2.78 ;
      RECT 23.04 2.62 23.2 3.01 ;
      RECT 23.2 2.62 24.22 2.78 ;
      RECT 23.38 1.79 23.54 2.05 ;
      RECT 24.06 2.23 24.4 2.39 ;
      RECT 24.06 2.39 24.22 2.62 ;
      RECT 24.4 0.92 24.56 2.44 ;
    LAYER Metal2 ;
      RECT 8.165 2.21 12.385 2.41 ;
      RECT 8.505 1.34 22.245 1.54 ;
      RECT 10.035 2.99 11.705 3.19 ;
      RECT 10.715 0.56 20.205 0.76 ;
      RECT 13.115 2.99 19.865 3.19 ;
      RECT 14.135 2.21 17.825 2.41 ;
  END
END cusp_cgpff_1

END LIBRARY
