# Tap cells that the routing trial must refuse: one row high, one grid step off the site, no VBN.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_one_row
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.295 0.5 2.505 3.0 ;
    END
  END VBN
END tap_one_row

MACRO tap_past_two_rows
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 7.565 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.295 2.42 2.505 5.14 ;
    END
  END VBN
END tap_past_two_rows

MACRO tap_off_site
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.805 BY 7.56 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.295 2.42 2.505 5.14 ;
    END
  END VBN
END tap_off_site

MACRO tap_no_vbn
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VSS
END tap_no_vbn

END LIBRARY
