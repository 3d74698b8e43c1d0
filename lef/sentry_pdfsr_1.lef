# written by libsentry.views.lef from sentry_pdfsr_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sentry_pdfsr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sentry_pdfsr_1 0 0 ;
  SIZE 8.64 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.55 0.585 3.21 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.56 3.945 3.28 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.1 6.825 1.64 ;
    END
  END GATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.91 2.27 1.07 4 ;
        RECT 0.94 3.56 1.1 4.95 ;
        RECT 3.84 3.56 4 4.95 ;
        RECT 5.44 2.61 5.6 4 ;
        RECT 5.76 3.56 5.92 5.02 ;
        RECT 6.46 2.68 6.62 4 ;
        RECT 7.83 3.56 7.99 6.84 ;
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
        RECT 0.91 -0.22 1.07 1.15 ;
        RECT 5.44 -0.22 5.6 0.87 ;
        RECT 6.46 -0.22 6.62 0.82 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 8.64 7.78 ;
        RECT 0.94 6.63 1.1 7.78 ;
        RECT 3.84 6.63 4 7.78 ;
        RECT 5.76 6.58 5.92 7.78 ;
        RECT 8.17 4.42 8.33 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 1.83 0.95 2.09 ;
      RECT 0.79 1.88 1.66 2.04 ;
      RECT 1.06 5.86 6.51 6.02 ;
      RECT 1.5 0.55 1.66 3.21 ;
      RECT 1.665 6.2 4.88 6.36 ;
      RECT 1.86 1.295 2.07 1.585 ;
      RECT 1.86 1.36 2.9 1.52 ;
      RECT 1.86 4.35 2.07 4.95 ;
      RECT 1.86 6.55 2.07 6.98 ;
      RECT 2.74 0.56 2.9 3.28 ;
      RECT 2.75 4.35 2.96 6.02 ;
      RECT 2.75 6.55 2.96 6.98 ;
      RECT 3.095 1.14 3.255 2.14 ;
      RECT 3.095 1.14 3.55 1.35 ;
      RECT 3.15 4.505 3.435 5.68 ;
      RECT 3.15 5.52 5.715 5.68 ;
      RECT 3.225 0.46 3.435 0.9 ;
      RECT 3.225 2.68 3.435 3.28 ;
      RECT 3.39 1.09 3.55 1.35 ;
      RECT 3.62 5.18 4.485 5.34 ;
      RECT 4.13 1.09 4.29 1.35 ;
      RECT 4.13 1.14 6.11 1.3 ;
      RECT 4.13 1.77 4.29 2.03 ;
      RECT 4.13 1.82 5.395 1.98 ;
      RECT 4.275 0.46 4.485 0.9 ;
      RECT 4.275 2.68 4.485 3.28 ;
      RECT 4.275 4.505 4.485 5.34 ;
      RECT 4.63 2.16 4.905 2.32 ;
      RECT 4.695 2.16 4.905 3.05 ;
      RECT 4.695 4.35 4.905 4.95 ;
      RECT 4.695 6.615 4.905 6.905 ;
      RECT 4.72 6.2 4.88 6.905 ;
      RECT 5.06 6.2 7.65 6.36 ;
      RECT 5.615 2.16 6.11 2.32 ;
      RECT 5.95 0.56 6.11 3.28 ;
      RECT 6.29 1.82 7.23 1.98 ;
      RECT 6.3 4.22 6.46 5.02 ;
      RECT 6.3 4.22 7.48 4.38 ;
      RECT 6.3 6.58 6.46 7.12 ;
      RECT 6.3 6.96 7.48 7.12 ;
      RECT 6.81 4.66 6.97 6.78 ;
      RECT 7.07 0.56 7.23 3.28 ;
      RECT 7.32 4.22 7.48 5.02 ;
      RECT 7.32 6.58 7.48 7.12 ;
    LAYER Via1 ;
      RECT 1.87 1.345 2.06 1.535 ;
      RECT 1.87 4.555 2.06 4.745 ;
      RECT 1.87 6.665 2.06 6.855 ;
      RECT 2.76 4.555 2.95 4.745 ;
      RECT 2.76 6.665 2.95 6.855 ;
      RECT 3.235 0.595 3.425 0.785 ;
      RECT 3.235 2.885 3.425 3.075 ;
      RECT 3.235 4.555 3.425 4.745 ;
      RECT 4.285 0.595 4.475 0.785 ;
      RECT 4.285 2.885 4.475 3.075 ;
      RECT 4.285 4.555 4.475 4.745 ;
      RECT 4.705 2.81 4.895 3 ;
      RECT 4.705 4.555 4.895 4.745 ;
      RECT 4.705 6.665 4.895 6.855 ;
    LAYER Metal2 ;
      RECT 1.865 1.295 2.065 6.905 ;
      RECT 2.755 4.505 2.955 6.905 ;
      RECT 3.23 0.545 3.43 4.795 ;
      RECT 4.28 0.545 4.48 4.795 ;
      RECT 4.7 2.76 4.9 6.905 ;
  END
END sentry_pdfsr_1

END LIBRARY
