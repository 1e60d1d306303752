VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cusp_isotap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cusp_isotap_1 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.295 2.42 2.505 5.14 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 4.8 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.295 2.42 2.505 2.9 ;
  END
END cusp_isotap_1

END LIBRARY
