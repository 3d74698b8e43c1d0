# written by libsentry.views.lef from sentry_acelem2_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sentry_acelem2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sentry_acelem2_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.675 1.47 3.01 1.63 ;
        RECT 2.75 0.66 3.01 3.16 ;
    END
  END Q
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.46 0.585 1.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.46 1.065 1.9 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.19 2.22 0.35 4 ;
        RECT 2.205 2.22 2.365 4 ;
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
        RECT 0.19 -0.22 0.35 1.26 ;
        RECT 2.205 -0.22 2.365 1.26 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.66 1.405 3.16 ;
      RECT 1.245 1.81 2.57 1.97 ;
  END
END sentry_acelem2_1

END LIBRARY
