# exvalo_xor2_1 abstract, written by exvalo layout from the cell's shapes
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exvalo_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exvalo_xor2_1 0 0 ;
  SIZE 4.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE exvalo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.37 0.865 1.58 ;
        RECT 0.58 1.37 0.74 1.63 ;
        RECT 0.58 1.42 0.8 1.58 ;
        RECT 0.65 1.42 0.91 1.58 ;
        RECT 0.7 1.42 0.92 1.58 ;
        RECT 0.76 1.42 0.98 1.58 ;
        RECT 0.82 1.42 1.015 1.58 ;
        RECT 0.855 1.42 1.04 1.58 ;
        RECT 0.88 1.42 1.1 1.58 ;
        RECT 0.94 1.42 1.16 1.58 ;
        RECT 1 1.42 1.22 1.58 ;
        RECT 1.06 1.42 1.28 1.58 ;
        RECT 1.12 1.42 1.28 1.92 ;
        RECT 1.12 1.76 1.3 1.92 ;
        RECT 1.14 1.76 1.34 1.92 ;
        RECT 1.18 1.76 1.4 1.92 ;
        RECT 1.24 1.76 1.46 1.92 ;
        RECT 1.3 1.76 1.52 1.92 ;
        RECT 1.36 1.76 1.58 1.92 ;
        RECT 1.42 1.76 1.585 1.92 ;
        RECT 1.425 1.76 1.64 1.92 ;
        RECT 1.48 1.76 1.7 1.92 ;
        RECT 1.49 1.76 1.75 1.92 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.1 0.865 2.31 ;
        RECT 0.64 2.1 0.86 2.26 ;
        RECT 0.7 2.1 0.92 2.26 ;
        RECT 0.76 2.1 0.98 2.26 ;
        RECT 0.82 2.1 1.015 2.26 ;
        RECT 0.855 2.1 1.04 2.26 ;
        RECT 0.88 2.1 1.1 2.26 ;
        RECT 0.94 2.1 1.16 2.26 ;
        RECT 0.95 2.1 1.21 2.26 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 0.715 3.745 0.925 ;
        RECT 3.595 0.4 3.855 0.9 ;
        RECT 3.595 1.97 3.855 2.81 ;
        RECT 3.7 0.74 3.86 1.24 ;
        RECT 3.7 1.08 3.86 1.58 ;
        RECT 3.7 1.42 3.86 1.92 ;
        RECT 3.7 1.76 3.86 2.26 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 4.32 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.4 0.38 0.9 ;
      RECT 0.22 0.74 0.38 1.24 ;
      RECT 0.22 0.74 0.44 0.9 ;
      RECT 0.22 1.08 0.38 1.58 ;
      RECT 0.22 1.42 0.38 1.92 ;
      RECT 0.22 1.76 0.38 2.26 ;
      RECT 0.22 2.1 0.38 2.84 ;
      RECT 0.235 0.4 0.495 0.56 ;
      RECT 0.265 2.65 0.525 2.81 ;
      RECT 0.28 0.74 0.445 0.9 ;
      RECT 0.285 0.74 0.475 0.9 ;
      RECT 0.315 0.74 0.5 0.9 ;
      RECT 0.34 0.74 0.56 0.9 ;
      RECT 0.4 0.74 0.62 0.9 ;
      RECT 0.46 0.74 0.68 0.9 ;
      RECT 0.52 0.74 0.73 0.9 ;
      RECT 0.57 0.74 0.74 0.9 ;
      RECT 0.58 0.74 0.8 0.9 ;
      RECT 0.64 0.74 0.86 0.9 ;
      RECT 0.7 0.74 0.92 0.9 ;
      RECT 0.76 0.74 0.98 0.9 ;
      RECT 0.805 0 1.065 0.56 ;
      RECT 0.805 0.4 1.065 0.56 ;
      RECT 0.805 2.65 1.065 2.81 ;
      RECT 0.805 2.65 1.065 3.36 ;
      RECT 0.82 0.74 1.015 0.9 ;
      RECT 0.855 0.74 1.04 0.9 ;
      RECT 0.88 0.74 1.1 0.9 ;
      RECT 0.94 0.74 1.16 0.9 ;
      RECT 1 0.74 1.16 1.24 ;
      RECT 1 1.08 1.22 1.24 ;
      RECT 1.06 1.08 1.28 1.24 ;
      RECT 1.12 1.08 1.3 1.24 ;
      RECT 1.14 1.08 1.34 1.24 ;
      RECT 1.18 1.08 1.4 1.24 ;
      RECT 1.24 1.08 1.46 1.24 ;
      RECT 1.3 1.08 1.52 1.24 ;
      RECT 1.36 0.4 1.65 0.715 ;
      RECT 1.36 1.08 1.58 1.24 ;
      RECT 1.36 2.52 1.65 2.835 ;
      RECT 1.375 0.4 1.635 0.56 ;
      RECT 1.375 2.65 1.635 2.81 ;
      RECT 1.42 1.08 1.585 1.24 ;
      RECT 1.425 1.08 1.64 1.24 ;
      RECT 1.48 1.08 1.7 1.24 ;
      RECT 1.48 2.1 1.64 2.84 ;
      RECT 1.48 2.1 1.7 2.26 ;
      RECT 1.54 1.08 1.76 1.24 ;
      RECT 1.54 2.1 1.76 2.26 ;
      RECT 1.6 1.03 1.76 1.29 ;
      RECT 1.6 1.08 1.82 1.24 ;
      RECT 1.6 2.1 1.82 2.26 ;
      RECT 1.66 1.08 1.87 1.24 ;
      RECT 1.66 2.1 1.87 2.26 ;
      RECT 1.71 1.08 1.88 1.24 ;
      RECT 1.71 2.1 1.88 2.26 ;
      RECT 1.72 1.08 1.88 1.58 ;
      RECT 1.72 1.42 1.94 1.58 ;
      RECT 1.72 2.1 1.94 2.26 ;
      RECT 1.78 1.42 2 1.58 ;
      RECT 1.78 2.1 2 2.26 ;
      RECT 1.84 1.42 2.06 1.58 ;
      RECT 1.84 2.1 2.06 2.26 ;
      RECT 1.9 1.42 2.12 1.58 ;
      RECT 1.9 2.1 2.12 2.26 ;
      RECT 1.93 0.4 2.22 0.715 ;
      RECT 1.93 2.52 2.22 2.835 ;
      RECT 1.945 0.4 2.205 0.56 ;
      RECT 1.945 2.65 2.205 2.81 ;
      RECT 1.96 1.42 2.155 1.58 ;
      RECT 1.96 2.1 2.155 2.26 ;
      RECT 1.995 1.42 2.155 1.92 ;
      RECT 1.995 1.76 2.18 1.92 ;
      RECT 1.995 2.1 2.18 2.26 ;
      RECT 2.02 1.76 2.24 1.92 ;
      RECT 2.02 2.1 2.24 2.26 ;
      RECT 2.08 1.76 2.3 1.92 ;
      RECT 2.08 2.1 2.3 2.26 ;
      RECT 2.14 0.4 2.3 0.9 ;
      RECT 2.14 0.74 2.3 1.24 ;
      RECT 2.14 1.08 2.36 1.24 ;
      RECT 2.14 1.76 2.36 1.92 ;
      RECT 2.14 2.1 2.36 2.26 ;
      RECT 2.2 1.08 2.42 1.24 ;
      RECT 2.2 1.76 2.42 1.92 ;
      RECT 2.2 2.1 2.42 2.26 ;
      RECT 2.26 1.08 2.44 1.24 ;
      RECT 2.26 1.76 2.44 1.92 ;
      RECT 2.26 2.1 2.44 2.26 ;
      RECT 2.28 1.08 2.48 1.24 ;
      RECT 2.28 1.76 2.48 1.92 ;
      RECT 2.28 2.1 2.48 2.26 ;
      RECT 2.32 1.08 2.54 1.24 ;
      RECT 2.32 1.76 2.54 1.92 ;
      RECT 2.32 2.1 2.54 2.26 ;
      RECT 2.33 1.76 2.59 1.92 ;
      RECT 2.38 1.08 2.54 1.58 ;
      RECT 2.38 1.42 2.6 1.58 ;
      RECT 2.38 2.1 2.6 2.26 ;
      RECT 2.44 1.42 2.66 1.58 ;
      RECT 2.44 2.1 2.66 2.26 ;
      RECT 2.5 0.4 2.79 0.715 ;
      RECT 2.5 1.42 2.72 1.58 ;
      RECT 2.5 2.1 2.72 2.26 ;
      RECT 2.5 2.52 2.79 2.835 ;
      RECT 2.515 0.4 2.775 0.56 ;
      RECT 2.515 2.65 2.775 2.81 ;
      RECT 2.56 1.42 2.725 1.58 ;
      RECT 2.56 2.1 2.725 2.26 ;
      RECT 2.565 1.42 2.78 1.58 ;
      RECT 2.565 2.1 2.78 2.26 ;
      RECT 2.62 1.42 2.84 1.58 ;
      RECT 2.62 2.1 2.84 2.26 ;
      RECT 2.68 1.42 2.9 1.58 ;
      RECT 2.68 2.1 2.9 2.26 ;
      RECT 2.74 1.42 2.96 1.58 ;
      RECT 2.74 2.1 2.96 2.26 ;
      RECT 2.8 1.42 3.01 1.58 ;
      RECT 2.8 2.1 3.01 2.26 ;
      RECT 2.81 2.1 3.07 2.26 ;
      RECT 2.85 1.42 3.02 1.58 ;
      RECT 2.85 2.1 3.02 2.26 ;
      RECT 2.86 1.42 3.08 1.58 ;
      RECT 2.92 1.42 3.14 1.58 ;
      RECT 2.98 1.42 3.2 1.58 ;
      RECT 3.04 1.42 3.26 1.58 ;
      RECT 3.07 2.65 3.33 2.81 ;
      RECT 3.07 2.65 3.33 3.36 ;
      RECT 3.085 0 3.345 0.56 ;
      RECT 3.085 0.4 3.345 0.56 ;
      RECT 3.1 1.42 3.28 1.58 ;
      RECT 3.12 1.42 3.295 1.58 ;
      RECT 3.135 1.42 3.32 1.58 ;
      RECT 3.16 1.42 3.32 1.92 ;
      RECT 3.16 1.76 3.38 1.92 ;
      RECT 3.22 1.42 3.38 1.92 ;
      RECT 3.22 1.42 3.44 1.58 ;
      RECT 3.28 1.42 3.5 1.58 ;
      RECT 3.34 1.37 3.5 1.63 ;
    LAYER Metal2 ;
      RECT 1.405 0.36 1.605 2.875 ;
      RECT 1.975 0.36 2.175 2.875 ;
      RECT 2.545 0.36 2.745 2.875 ;
  END
END exvalo_xor2_1

END LIBRARY
