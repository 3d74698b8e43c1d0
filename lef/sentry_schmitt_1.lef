# written by libsentry.views.lef from sentry_schmitt_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sentry_schmitt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sentry_schmitt_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.86 1.57 2.75 ;
        RECT 1.31 1.6 2.2 1.76 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.46 1.065 1.9 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.19 2.15 0.35 4 ;
        RECT 2.38 0.86 2.54 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.19 -0.22 0.35 1.12 ;
        RECT 2.72 -0.22 2.88 2.75 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.44 0.86 1.12 ;
      RECT 0.7 0.44 2.03 0.6 ;
      RECT 0.7 2.15 0.86 3.34 ;
      RECT 0.7 3.18 2.03 3.34 ;
      RECT 1.87 0.44 2.03 1.12 ;
      RECT 1.87 2.15 2.03 3.34 ;
  END
END sentry_schmitt_1

END LIBRARY
