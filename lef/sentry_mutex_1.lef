# written by libsentry.views.lef from sentry_mutex_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sentry_mutex_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sentry_mutex_1 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.49 0.57 5.65 1.33 ;
        RECT 5.49 1.17 6.16 1.33 ;
        RECT 5.575 1.575 6.16 1.785 ;
        RECT 6 1.17 6.16 3.21 ;
        RECT 6 1.82 6.315 2.08 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.355 1.34 6.67 1.6 ;
        RECT 6.51 1.17 6.67 3.21 ;
        RECT 6.51 1.17 7.18 1.33 ;
        RECT 6.51 1.575 6.905 1.785 ;
        RECT 7.02 0.57 7.18 1.33 ;
    END
  END G2
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.46 1.065 1.9 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.46 3.465 1.9 ;
    END
  END R2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 1.3 2.63 1.46 4 ;
        RECT 2.86 2.63 3.02 4 ;
        RECT 4.98 2.27 5.14 4 ;
        RECT 7.53 2.63 7.69 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.79 -0.22 0.95 1.15 ;
        RECT 3.37 -0.22 3.53 1.15 ;
        RECT 4.98 -0.22 5.14 1.17 ;
        RECT 6.255 -0.22 6.415 0.885 ;
        RECT 7.53 -0.22 7.69 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.09 0.385 2.38 ;
      RECT 0.2 0.55 0.36 2.89 ;
      RECT 0.79 2.14 0.95 2.89 ;
      RECT 0.79 2.14 2.17 2.3 ;
      RECT 1.81 0.55 1.97 2.89 ;
      RECT 1.81 1.82 2.17 2.3 ;
      RECT 2.15 1.34 2.51 1.5 ;
      RECT 2.35 0.55 2.51 2.89 ;
      RECT 2.35 2.14 3.53 2.3 ;
      RECT 3.37 2.14 3.53 2.89 ;
      RECT 3.96 0.55 4.12 2.89 ;
      RECT 3.96 1.55 4.29 1.81 ;
      RECT 4.47 0.57 4.63 3.21 ;
      RECT 4.47 1.68 5.395 1.84 ;
      RECT 5.235 1.63 5.395 1.89 ;
      RECT 7.19 1.51 7.35 2.4 ;
      RECT 7.19 1.51 8.2 1.67 ;
      RECT 7.19 2.24 8.2 2.4 ;
      RECT 7.535 1.85 7.965 2.06 ;
      RECT 8.04 0.57 8.2 1.67 ;
      RECT 8.04 2.24 8.2 3.21 ;
    LAYER Via1 ;
      RECT 0.185 2.14 0.375 2.33 ;
      RECT 7.655 1.86 7.845 2.05 ;
    LAYER Metal2 ;
      RECT 0.135 2.135 7.85 2.335 ;
      RECT 7.65 1.81 7.85 2.335 ;
  END
END sentry_mutex_1

END LIBRARY
