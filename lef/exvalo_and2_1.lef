# exvalo_and2_1 abstract, written by exvalo layout from the cell's shapes
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exvalo_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exvalo_and2_1 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE exvalo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 2.1 0.73 2.26 ;
        RECT 0.52 2.1 0.74 2.26 ;
        RECT 0.575 2.1 0.865 2.31 ;
        RECT 0.58 2.1 0.8 2.26 ;
        RECT 0.64 2.1 0.86 2.26 ;
        RECT 0.7 1.76 0.86 2.26 ;
        RECT 0.7 1.76 0.92 1.92 ;
        RECT 0.76 1.76 0.925 1.92 ;
        RECT 0.765 1.76 0.98 1.92 ;
        RECT 0.82 1.76 1.04 1.92 ;
        RECT 0.88 1.76 1.1 1.92 ;
        RECT 0.94 1.76 1.16 1.92 ;
        RECT 1 1.76 1.18 1.92 ;
        RECT 1.02 1.76 1.22 1.92 ;
        RECT 1.06 1.76 1.28 1.92 ;
        RECT 1.12 1.76 1.34 1.92 ;
        RECT 1.18 1.76 1.4 1.92 ;
        RECT 1.24 1.76 1.4 2.26 ;
        RECT 1.24 2.1 1.435 2.26 ;
        RECT 1.275 2.1 1.46 2.26 ;
        RECT 1.3 2.1 1.52 2.26 ;
        RECT 1.31 2.1 1.57 2.26 ;
        RECT 1.36 1.76 1.52 2.26 ;
        RECT 1.36 1.76 1.58 1.92 ;
        RECT 1.42 1.76 1.64 1.92 ;
        RECT 1.48 1.76 1.7 1.92 ;
        RECT 1.54 1.76 1.72 1.92 ;
        RECT 1.56 1.76 1.76 1.92 ;
        RECT 1.6 1.76 1.82 1.92 ;
        RECT 1.66 1.76 1.88 1.92 ;
        RECT 1.72 1.76 1.94 1.92 ;
        RECT 1.78 1.08 1.94 1.58 ;
        RECT 1.78 1.08 2 1.24 ;
        RECT 1.78 1.42 1.94 1.92 ;
        RECT 1.84 1.08 2.005 1.24 ;
        RECT 1.845 1.08 2.06 1.24 ;
        RECT 1.9 1.08 2.12 1.24 ;
        RECT 1.96 1.08 2.18 1.24 ;
        RECT 2.02 1.08 2.24 1.24 ;
        RECT 2.08 1.08 2.29 1.24 ;
        RECT 2.09 1.08 2.35 1.24 ;
        RECT 2.13 1.08 2.3 1.24 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.65 2.1 2.91 2.26 ;
        RECT 2.7 2.1 2.9 2.26 ;
        RECT 2.74 2.1 2.96 2.26 ;
        RECT 2.8 2.1 3.02 2.26 ;
        RECT 2.86 2.1 3.08 2.26 ;
        RECT 2.92 2.1 3.13 2.26 ;
        RECT 2.97 2.1 3.14 2.26 ;
        RECT 2.975 2.1 3.265 2.31 ;
        RECT 2.98 2.1 3.145 2.26 ;
        RECT 2.985 2.1 3.2 2.26 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 0.4 3.705 0.9 ;
        RECT 3.445 1.97 3.705 2.81 ;
        RECT 3.495 0.4 3.705 0.69 ;
        RECT 3.58 0.74 3.74 1.24 ;
        RECT 3.58 1.08 3.74 1.58 ;
        RECT 3.58 1.42 3.74 1.92 ;
        RECT 3.58 1.76 3.74 2.26 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 3.84 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.1 0.4 0.26 0.9 ;
      RECT 0.1 0.74 0.26 1.24 ;
      RECT 0.1 1.08 0.26 1.58 ;
      RECT 0.1 1.42 0.26 1.92 ;
      RECT 0.1 1.42 0.32 1.58 ;
      RECT 0.1 1.76 0.26 2.26 ;
      RECT 0.1 2.1 0.26 2.84 ;
      RECT 0.145 0.4 0.405 0.56 ;
      RECT 0.16 1.42 0.355 1.58 ;
      RECT 0.175 2.65 0.435 2.81 ;
      RECT 0.195 1.42 0.38 1.58 ;
      RECT 0.22 1.42 0.385 1.58 ;
      RECT 0.225 1.42 0.44 1.58 ;
      RECT 0.28 1.42 0.5 1.58 ;
      RECT 0.34 1.42 0.56 1.58 ;
      RECT 0.4 1.42 0.62 1.58 ;
      RECT 0.46 1.42 0.64 1.58 ;
      RECT 0.48 1.42 0.68 1.58 ;
      RECT 0.52 1.42 0.74 1.58 ;
      RECT 0.58 1.42 0.8 1.58 ;
      RECT 0.64 1.42 0.86 1.58 ;
      RECT 0.7 1.42 0.92 1.58 ;
      RECT 0.715 0 0.975 0.56 ;
      RECT 0.715 0.4 0.975 0.56 ;
      RECT 0.76 1.42 0.925 1.58 ;
      RECT 0.765 1.42 0.98 1.58 ;
      RECT 0.82 1.42 1.04 1.58 ;
      RECT 0.83 1.42 1.09 1.58 ;
      RECT 0.97 2.65 1.23 2.81 ;
      RECT 0.97 2.65 1.23 3.36 ;
      RECT 1.095 2.615 1.305 2.905 ;
      RECT 1.21 1.055 1.5 1.265 ;
      RECT 1.225 0.4 1.485 0.56 ;
      RECT 1.275 0.4 1.435 0.9 ;
      RECT 1.275 0.74 1.435 1.24 ;
      RECT 1.78 0.4 2.07 0.715 ;
      RECT 1.78 2.52 2.07 2.835 ;
      RECT 1.795 0.4 2.055 0.56 ;
      RECT 1.795 2.65 2.055 2.81 ;
      RECT 1.96 2.1 2.12 2.84 ;
      RECT 1.96 2.1 2.18 2.26 ;
      RECT 2.02 2.1 2.24 2.26 ;
      RECT 2.08 2.1 2.29 2.26 ;
      RECT 2.13 2.1 2.3 2.26 ;
      RECT 2.14 1.76 2.3 2.26 ;
      RECT 2.14 1.76 2.36 1.92 ;
      RECT 2.2 1.76 2.42 1.92 ;
      RECT 2.26 1.42 2.42 1.92 ;
      RECT 2.26 1.42 2.48 1.58 ;
      RECT 2.32 1.42 2.54 1.58 ;
      RECT 2.35 0.4 2.64 0.715 ;
      RECT 2.35 2.52 2.64 2.835 ;
      RECT 2.365 0.4 2.625 0.56 ;
      RECT 2.365 2.65 2.625 2.81 ;
      RECT 2.38 1.42 2.575 1.58 ;
      RECT 2.415 1.42 2.6 1.58 ;
      RECT 2.44 1.42 2.66 1.58 ;
      RECT 2.5 1.42 2.72 1.58 ;
      RECT 2.56 1.42 2.78 1.58 ;
      RECT 2.62 1.42 2.84 1.58 ;
      RECT 2.68 1.42 2.86 1.58 ;
      RECT 2.7 1.42 2.9 1.58 ;
      RECT 2.74 1.42 2.9 1.92 ;
      RECT 2.74 1.76 2.96 1.92 ;
      RECT 2.8 1.76 3.02 1.92 ;
      RECT 2.86 1.76 3.08 1.92 ;
      RECT 2.92 1.76 3.13 1.92 ;
      RECT 2.92 2.65 3.18 2.81 ;
      RECT 2.92 2.65 3.18 3.36 ;
      RECT 2.935 0 3.195 0.56 ;
      RECT 2.935 0.4 3.195 0.56 ;
      RECT 2.97 1.76 3.14 1.92 ;
      RECT 2.98 1.76 3.145 1.92 ;
      RECT 2.985 1.76 3.2 1.92 ;
      RECT 3.04 1.76 3.26 1.92 ;
      RECT 3.1 1.42 3.26 1.92 ;
      RECT 3.1 1.42 3.32 1.58 ;
      RECT 3.16 1.42 3.38 1.58 ;
      RECT 3.22 1.37 3.38 1.63 ;
    LAYER Metal2 ;
      RECT 1.1 2.615 1.3 2.905 ;
      RECT 1.1 2.66 1.455 2.86 ;
      RECT 1.255 1.015 1.455 1.305 ;
      RECT 1.255 1.06 1.455 1.6 ;
      RECT 1.255 1.4 1.455 1.94 ;
      RECT 1.255 1.74 1.455 2.28 ;
      RECT 1.255 2.08 1.455 2.86 ;
      RECT 1.825 0.36 2.025 2.875 ;
      RECT 2.395 0.36 2.595 2.875 ;
  END
END exvalo_and2_1

END LIBRARY
