# exvalo_xor2_1 abstract, written by exvalo layout from the cell's shapes
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exvalo_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exvalo_xor2_1 0 0 ;
  SIZE 6.72 BY 3.36 ;
  SYMMETRY X Y ;
  SITE exvalo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 1.29 1.215 1.45 ;
        RECT 1.055 1.265 1.345 1.475 ;
        RECT 1.34 1.265 1.42 1.475 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.395 1.29 5.655 1.45 ;
        RECT 5.415 1.225 5.625 1.515 ;
        RECT 5.415 1.51 5.625 1.625 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.325 0.4 6.585 0.9 ;
        RECT 6.325 1.97 6.585 2.81 ;
        RECT 6.375 0.4 6.585 0.69 ;
        RECT 6.375 0.74 6.535 0.9 ;
        RECT 6.375 0.74 6.535 1.45 ;
        RECT 6.375 1.29 6.535 1.45 ;
        RECT 6.375 1.29 6.535 1.82 ;
        RECT 6.375 1.66 6.535 1.82 ;
        RECT 6.375 1.66 6.535 2.16 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 6.72 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.565 0.4 0.825 0.56 ;
      RECT 0.565 2.65 0.825 2.81 ;
      RECT 0.615 0.4 0.775 0.56 ;
      RECT 0.615 0.4 0.775 0.9 ;
      RECT 0.615 0.74 0.775 0.9 ;
      RECT 0.615 0.74 0.775 1.45 ;
      RECT 0.615 1.29 0.775 1.45 ;
      RECT 0.615 1.29 0.775 1.82 ;
      RECT 0.615 1.66 0.775 1.82 ;
      RECT 0.615 1.66 0.775 2.16 ;
      RECT 0.615 2 0.775 2.16 ;
      RECT 0.615 2 0.775 2.5 ;
      RECT 0.615 2 0.8 2.16 ;
      RECT 0.615 2.34 0.775 2.5 ;
      RECT 0.615 2.34 0.775 2.84 ;
      RECT 0.64 2 0.8 2.16 ;
      RECT 0.64 2 0.86 2.16 ;
      RECT 0.7 2 0.86 2.16 ;
      RECT 0.7 2 0.92 2.16 ;
      RECT 0.76 2 0.92 2.16 ;
      RECT 0.76 2 0.98 2.16 ;
      RECT 0.82 2 0.98 2.16 ;
      RECT 0.82 2 1.04 2.16 ;
      RECT 0.88 2 1.04 2.16 ;
      RECT 0.88 2 1.1 2.16 ;
      RECT 0.94 2 1.1 2.16 ;
      RECT 0.94 2 1.16 2.16 ;
      RECT 1 2 1.16 2.16 ;
      RECT 1 2 1.165 2.16 ;
      RECT 1.005 2 1.165 2.16 ;
      RECT 1.005 2 1.22 2.16 ;
      RECT 1.06 2 1.22 2.16 ;
      RECT 1.06 2 1.28 2.16 ;
      RECT 1.12 2 1.28 2.16 ;
      RECT 1.12 2 1.34 2.16 ;
      RECT 1.18 2 1.34 2.16 ;
      RECT 1.18 2 1.4 2.16 ;
      RECT 1.195 1.975 1.485 2.185 ;
      RECT 1.21 2.65 1.47 2.81 ;
      RECT 1.21 2.65 1.47 3.36 ;
      RECT 1.24 0 1.5 0.56 ;
      RECT 1.24 0.4 1.5 0.56 ;
      RECT 1.24 2 1.4 2.16 ;
      RECT 1.24 2 1.42 2.16 ;
      RECT 1.26 2 1.42 2.16 ;
      RECT 1.75 0.4 2.01 0.56 ;
      RECT 1.75 2.65 2.01 2.81 ;
      RECT 1.9 0.4 2.06 0.56 ;
      RECT 1.9 0.4 2.06 0.9 ;
      RECT 1.9 0.74 2.06 0.9 ;
      RECT 1.9 0.74 2.12 0.9 ;
      RECT 1.9 2.34 2.06 2.5 ;
      RECT 1.9 2.34 2.06 2.84 ;
      RECT 1.9 2.34 2.12 2.5 ;
      RECT 1.955 2.315 2.245 2.525 ;
      RECT 1.96 0.74 2.12 0.9 ;
      RECT 1.96 0.74 2.18 0.9 ;
      RECT 1.96 2.34 2.12 2.5 ;
      RECT 1.96 2.34 2.18 2.5 ;
      RECT 2.015 1.265 2.305 1.475 ;
      RECT 2.02 0.74 2.18 0.9 ;
      RECT 2.02 0.74 2.24 0.9 ;
      RECT 2.02 2.34 2.18 2.5 ;
      RECT 2.08 0.74 2.24 0.9 ;
      RECT 2.08 0.74 2.24 1.45 ;
      RECT 2.08 1.29 2.24 1.45 ;
      RECT 2.5 0.4 2.66 0.56 ;
      RECT 2.5 0.4 2.66 0.9 ;
      RECT 2.5 0.74 2.66 0.9 ;
      RECT 2.5 0.74 2.66 1.45 ;
      RECT 2.5 1.29 2.66 1.45 ;
      RECT 2.5 1.29 2.66 1.82 ;
      RECT 2.5 1.66 2.66 1.82 ;
      RECT 2.5 1.66 2.66 2.16 ;
      RECT 2.5 2 2.66 2.16 ;
      RECT 2.5 2 2.66 2.5 ;
      RECT 2.5 2.34 2.66 2.5 ;
      RECT 2.5 2.34 2.66 2.84 ;
      RECT 2.53 0.4 2.79 0.56 ;
      RECT 2.53 2.65 2.79 2.81 ;
      RECT 2.615 1.975 2.905 2.185 ;
      RECT 2.62 2 2.78 2.16 ;
      RECT 2.62 2 2.78 2.5 ;
      RECT 2.62 2 2.84 2.16 ;
      RECT 2.62 2.34 2.78 2.5 ;
      RECT 2.62 2.34 2.78 2.84 ;
      RECT 2.68 2 2.84 2.16 ;
      RECT 2.905 0.715 3.195 0.925 ;
      RECT 2.92 1.29 3.18 1.45 ;
      RECT 2.97 0.74 3.13 0.9 ;
      RECT 2.97 0.74 3.13 1.45 ;
      RECT 2.97 1.29 3.13 1.45 ;
      RECT 3.095 2.655 3.385 2.865 ;
      RECT 3.16 2.68 3.32 2.84 ;
      RECT 3.16 2.68 3.38 2.84 ;
      RECT 3.22 1.66 3.38 1.82 ;
      RECT 3.22 1.66 3.38 2.16 ;
      RECT 3.22 1.66 3.44 1.82 ;
      RECT 3.22 2 3.38 2.16 ;
      RECT 3.22 2 3.38 2.5 ;
      RECT 3.22 2.34 3.38 2.5 ;
      RECT 3.22 2.34 3.38 2.84 ;
      RECT 3.22 2.68 3.38 2.84 ;
      RECT 3.28 1.66 3.44 1.82 ;
      RECT 3.28 1.66 3.5 1.82 ;
      RECT 3.31 0.4 3.57 0.56 ;
      RECT 3.34 1.66 3.5 1.82 ;
      RECT 3.34 1.66 3.52 1.82 ;
      RECT 3.36 1.66 3.52 1.82 ;
      RECT 3.36 1.66 3.56 1.82 ;
      RECT 3.4 0.4 3.56 0.56 ;
      RECT 3.4 0.4 3.56 0.9 ;
      RECT 3.4 0.74 3.56 0.9 ;
      RECT 3.4 0.74 3.56 1.45 ;
      RECT 3.4 1.29 3.56 1.45 ;
      RECT 3.4 1.29 3.56 1.82 ;
      RECT 3.4 1.66 3.56 1.82 ;
      RECT 3.565 2.65 3.825 2.81 ;
      RECT 3.7 2.68 3.92 2.84 ;
      RECT 3.76 2.68 3.92 2.84 ;
      RECT 3.76 2.68 3.98 2.84 ;
      RECT 3.82 0.4 3.98 0.56 ;
      RECT 3.82 0.4 3.98 0.9 ;
      RECT 3.82 0.4 4.08 0.56 ;
      RECT 3.82 0.74 3.98 0.9 ;
      RECT 3.82 0.74 3.98 1.45 ;
      RECT 3.82 1.29 3.98 1.45 ;
      RECT 3.82 1.29 3.98 1.82 ;
      RECT 3.82 1.66 3.98 1.82 ;
      RECT 3.82 1.66 3.98 2.16 ;
      RECT 3.82 2 3.98 2.16 ;
      RECT 3.82 2 3.98 2.5 ;
      RECT 3.82 2.34 3.98 2.5 ;
      RECT 3.82 2.34 3.98 2.84 ;
      RECT 3.82 2.68 3.98 2.84 ;
      RECT 3.875 0.715 4.165 0.925 ;
      RECT 3.94 0.4 4.1 0.9 ;
      RECT 3.94 0.74 4.1 0.9 ;
      RECT 4.175 1.975 4.465 2.185 ;
      RECT 4.21 1.29 4.47 1.45 ;
      RECT 4.24 2 4.4 2.16 ;
      RECT 4.24 2 4.42 2.16 ;
      RECT 4.26 2 4.42 2.16 ;
      RECT 4.26 2 4.46 2.16 ;
      RECT 4.3 2 4.46 2.16 ;
      RECT 4.3 2 4.52 2.16 ;
      RECT 4.355 1.975 4.645 2.185 ;
      RECT 4.36 0.74 4.52 0.9 ;
      RECT 4.36 0.74 4.52 1.45 ;
      RECT 4.36 0.74 4.58 0.9 ;
      RECT 4.36 1.29 4.52 1.45 ;
      RECT 4.36 2 4.52 2.16 ;
      RECT 4.36 2 4.58 2.16 ;
      RECT 4.42 0.74 4.58 0.9 ;
      RECT 4.42 0.74 4.64 0.9 ;
      RECT 4.42 2 4.58 2.16 ;
      RECT 4.465 2.65 4.725 2.81 ;
      RECT 4.465 2.65 4.725 3.36 ;
      RECT 4.48 0.74 4.64 0.9 ;
      RECT 4.48 0.74 4.64 1.45 ;
      RECT 4.48 1.29 4.64 1.45 ;
      RECT 4.48 1.29 4.675 1.45 ;
      RECT 4.495 0 4.755 0.56 ;
      RECT 4.495 0.4 4.755 0.56 ;
      RECT 4.515 1.29 4.675 1.45 ;
      RECT 4.515 1.29 4.7 1.45 ;
      RECT 4.54 1.29 4.7 1.45 ;
      RECT 4.54 1.29 4.705 1.45 ;
      RECT 4.545 1.29 4.705 1.45 ;
      RECT 4.545 1.29 4.76 1.45 ;
      RECT 4.6 1.29 4.76 1.45 ;
      RECT 4.6 1.29 4.82 1.45 ;
      RECT 4.66 1.29 4.82 1.45 ;
      RECT 4.66 1.29 4.88 1.45 ;
      RECT 4.72 1.29 4.88 1.45 ;
      RECT 4.72 1.29 4.94 1.45 ;
      RECT 4.78 1.29 4.94 1.45 ;
      RECT 4.78 1.29 5 1.45 ;
      RECT 4.84 1.29 5 1.45 ;
      RECT 4.84 1.29 5.06 1.45 ;
      RECT 4.9 1.29 5.06 1.45 ;
      RECT 4.9 1.29 5.12 1.45 ;
      RECT 4.96 1.29 5.12 1.45 ;
      RECT 4.96 1.29 5.18 1.45 ;
      RECT 5.005 0.4 5.265 0.56 ;
      RECT 5.005 2.65 5.265 2.81 ;
      RECT 5.02 1.29 5.18 1.45 ;
      RECT 5.02 1.29 5.18 1.82 ;
      RECT 5.02 1.29 5.215 1.45 ;
      RECT 5.02 1.66 5.18 1.82 ;
      RECT 5.02 1.66 5.18 2.16 ;
      RECT 5.02 2 5.18 2.16 ;
      RECT 5.02 2 5.18 2.5 ;
      RECT 5.02 2.34 5.18 2.5 ;
      RECT 5.02 2.34 5.18 2.84 ;
      RECT 5.055 0.4 5.215 0.56 ;
      RECT 5.055 0.4 5.215 0.9 ;
      RECT 5.055 0.74 5.215 0.9 ;
      RECT 5.055 0.74 5.215 1.45 ;
      RECT 5.055 1.29 5.215 1.45 ;
      RECT 5.075 2.655 5.365 2.865 ;
      RECT 5.14 2.68 5.3 2.84 ;
      RECT 5.375 1.975 5.665 2.185 ;
      RECT 5.44 2 5.6 2.16 ;
      RECT 5.44 2 5.605 2.16 ;
      RECT 5.445 2 5.605 2.16 ;
      RECT 5.445 2 5.66 2.16 ;
      RECT 5.5 2 5.66 2.16 ;
      RECT 5.5 2 5.72 2.16 ;
      RECT 5.56 2 5.72 2.16 ;
      RECT 5.56 2 5.78 2.16 ;
      RECT 5.62 2 5.78 2.16 ;
      RECT 5.62 2 5.84 2.16 ;
      RECT 5.665 2.65 5.925 2.81 ;
      RECT 5.665 2.65 5.925 3.36 ;
      RECT 5.68 0 5.94 0.56 ;
      RECT 5.68 0.4 5.94 0.56 ;
      RECT 5.68 2 5.84 2.16 ;
      RECT 5.68 2 5.875 2.16 ;
      RECT 5.715 2 5.875 2.16 ;
      RECT 5.715 2 5.89 2.16 ;
      RECT 5.73 2 5.89 2.16 ;
      RECT 5.73 2 5.9 2.16 ;
      RECT 5.74 2 5.9 2.16 ;
      RECT 5.74 2 5.96 2.16 ;
      RECT 5.8 2 5.96 2.16 ;
      RECT 5.8 2 6.02 2.16 ;
      RECT 5.86 1.29 6.02 1.45 ;
      RECT 5.86 1.29 6.02 1.82 ;
      RECT 5.86 1.66 6.02 1.82 ;
      RECT 5.86 1.66 6.02 2.16 ;
      RECT 5.86 2 6.02 2.16 ;
      RECT 5.935 1.29 6.195 1.45 ;
    LAYER Metal2 ;
      RECT 1.24 1.935 1.44 2.225 ;
      RECT 1.24 1.98 1.44 2.18 ;
      RECT 1.24 1.98 1.47 2.18 ;
      RECT 1.27 1.98 1.47 2.18 ;
      RECT 1.27 1.98 1.48 2.18 ;
      RECT 1.28 1.98 1.48 2.18 ;
      RECT 1.28 1.98 1.54 2.18 ;
      RECT 1.34 1.98 1.54 2.18 ;
      RECT 1.34 1.98 1.6 2.18 ;
      RECT 1.4 1.64 1.6 1.84 ;
      RECT 1.4 1.64 1.6 2.18 ;
      RECT 1.4 1.64 1.66 1.84 ;
      RECT 1.4 1.98 1.6 2.18 ;
      RECT 1.46 1.64 1.66 1.84 ;
      RECT 1.46 1.64 1.72 1.84 ;
      RECT 1.52 1.64 1.72 1.84 ;
      RECT 1.52 1.64 1.78 1.84 ;
      RECT 1.58 0.72 1.78 0.92 ;
      RECT 1.58 0.72 1.78 1.47 ;
      RECT 1.58 0.72 1.84 0.92 ;
      RECT 1.58 1.27 1.78 1.47 ;
      RECT 1.58 1.27 1.78 1.84 ;
      RECT 1.58 1.64 1.78 1.84 ;
      RECT 1.64 0.72 1.84 0.92 ;
      RECT 1.64 0.72 1.9 0.92 ;
      RECT 1.7 0.72 1.9 0.92 ;
      RECT 1.7 0.72 1.96 0.92 ;
      RECT 1.76 0.72 1.96 0.92 ;
      RECT 1.76 0.72 1.98 0.92 ;
      RECT 1.78 0.72 1.98 0.92 ;
      RECT 1.78 0.72 2.02 0.92 ;
      RECT 1.82 0.72 2.02 0.92 ;
      RECT 1.82 0.72 2.08 0.92 ;
      RECT 1.88 0.72 2.08 0.92 ;
      RECT 1.88 0.72 2.14 0.92 ;
      RECT 1.94 0.72 2.14 0.92 ;
      RECT 1.94 0.72 2.2 0.92 ;
      RECT 2 0.72 2.2 0.92 ;
      RECT 2 0.72 2.26 0.92 ;
      RECT 2 2.275 2.2 2.565 ;
      RECT 2 2.32 2.2 2.52 ;
      RECT 2 2.32 2.26 2.52 ;
      RECT 2.06 0.72 2.26 0.92 ;
      RECT 2.06 0.72 2.32 0.92 ;
      RECT 2.06 1.225 2.26 1.515 ;
      RECT 2.06 1.27 2.26 1.47 ;
      RECT 2.06 1.27 2.32 1.47 ;
      RECT 2.06 2.32 2.26 2.52 ;
      RECT 2.06 2.32 2.32 2.52 ;
      RECT 2.12 0.72 2.32 0.92 ;
      RECT 2.12 0.72 2.37 0.92 ;
      RECT 2.12 1.27 2.32 1.47 ;
      RECT 2.12 1.27 2.37 1.47 ;
      RECT 2.12 2.32 2.32 2.52 ;
      RECT 2.12 2.32 2.37 2.52 ;
      RECT 2.17 0.72 2.37 0.92 ;
      RECT 2.17 0.72 2.38 0.92 ;
      RECT 2.17 1.27 2.37 1.47 ;
      RECT 2.17 1.27 2.38 1.47 ;
      RECT 2.17 2.32 2.37 2.52 ;
      RECT 2.17 2.32 2.38 2.52 ;
      RECT 2.18 0.72 2.38 0.92 ;
      RECT 2.18 0.72 2.44 0.92 ;
      RECT 2.18 1.27 2.38 1.47 ;
      RECT 2.18 1.27 2.44 1.47 ;
      RECT 2.18 2.32 2.38 2.52 ;
      RECT 2.18 2.32 2.38 2.86 ;
      RECT 2.18 2.66 2.38 2.86 ;
      RECT 2.18 2.66 2.44 2.86 ;
      RECT 2.24 0.72 2.44 0.92 ;
      RECT 2.24 0.72 2.5 0.92 ;
      RECT 2.24 1.27 2.44 1.47 ;
      RECT 2.24 1.27 2.5 1.47 ;
      RECT 2.24 2.66 2.44 2.86 ;
      RECT 2.24 2.66 2.5 2.86 ;
      RECT 2.3 0.72 2.5 0.92 ;
      RECT 2.3 0.72 2.56 0.92 ;
      RECT 2.3 1.27 2.5 1.47 ;
      RECT 2.3 1.27 2.56 1.47 ;
      RECT 2.3 2.66 2.5 2.86 ;
      RECT 2.3 2.66 2.56 2.86 ;
      RECT 2.36 0.72 2.56 0.92 ;
      RECT 2.36 0.72 2.62 0.92 ;
      RECT 2.36 1.27 2.56 1.47 ;
      RECT 2.36 1.27 2.62 1.47 ;
      RECT 2.36 2.66 2.56 2.86 ;
      RECT 2.36 2.66 2.56 3.21 ;
      RECT 2.36 3.01 2.56 3.21 ;
      RECT 2.36 3.01 2.62 3.21 ;
      RECT 2.42 0.72 2.62 0.92 ;
      RECT 2.42 0.72 2.68 0.92 ;
      RECT 2.42 1.27 2.62 1.47 ;
      RECT 2.42 1.27 2.68 1.47 ;
      RECT 2.42 3.01 2.62 3.21 ;
      RECT 2.42 3.01 2.68 3.21 ;
      RECT 2.48 0.72 2.68 0.92 ;
      RECT 2.48 0.72 2.74 0.92 ;
      RECT 2.48 1.27 2.68 1.47 ;
      RECT 2.48 1.27 2.74 1.47 ;
      RECT 2.48 3.01 2.68 3.21 ;
      RECT 2.48 3.01 2.74 3.21 ;
      RECT 2.54 0.72 2.74 0.92 ;
      RECT 2.54 0.72 2.76 0.92 ;
      RECT 2.54 1.27 2.74 1.47 ;
      RECT 2.54 1.27 2.76 1.47 ;
      RECT 2.54 2.66 2.74 2.86 ;
      RECT 2.54 2.66 2.74 3.21 ;
      RECT 2.54 2.66 2.76 2.86 ;
      RECT 2.54 3.01 2.74 3.21 ;
      RECT 2.56 0.72 2.76 0.92 ;
      RECT 2.56 0.72 2.8 0.92 ;
      RECT 2.56 1.27 2.76 1.47 ;
      RECT 2.56 1.27 2.8 1.47 ;
      RECT 2.56 2.66 2.76 2.86 ;
      RECT 2.56 2.66 2.76 3.21 ;
      RECT 2.56 3.01 2.76 3.21 ;
      RECT 2.56 3.01 2.8 3.21 ;
      RECT 2.6 0.72 2.8 0.92 ;
      RECT 2.6 0.72 2.86 0.92 ;
      RECT 2.6 1.27 2.8 1.47 ;
      RECT 2.6 1.27 2.86 1.47 ;
      RECT 2.6 3.01 2.8 3.21 ;
      RECT 2.6 3.01 2.86 3.21 ;
      RECT 2.66 0.72 2.86 0.92 ;
      RECT 2.66 0.72 2.92 0.92 ;
      RECT 2.66 1.27 2.86 1.47 ;
      RECT 2.66 1.27 2.92 1.47 ;
      RECT 2.66 1.935 2.86 2.225 ;
      RECT 2.66 1.98 2.86 2.18 ;
      RECT 2.66 1.98 2.92 2.18 ;
      RECT 2.66 3.01 2.86 3.21 ;
      RECT 2.66 3.01 2.92 3.21 ;
      RECT 2.72 0.72 2.92 0.92 ;
      RECT 2.72 0.72 2.98 0.92 ;
      RECT 2.72 1.27 2.92 1.47 ;
      RECT 2.72 1.27 2.98 1.47 ;
      RECT 2.72 1.98 2.92 2.18 ;
      RECT 2.72 1.98 2.98 2.18 ;
      RECT 2.72 2.66 2.92 2.86 ;
      RECT 2.72 2.66 2.92 3.21 ;
      RECT 2.72 2.66 2.98 2.86 ;
      RECT 2.72 3.01 2.92 3.21 ;
      RECT 2.78 0.72 2.98 0.92 ;
      RECT 2.78 0.72 3.04 0.92 ;
      RECT 2.78 1.27 2.98 1.47 ;
      RECT 2.78 1.27 3.04 1.47 ;
      RECT 2.78 1.98 2.98 2.18 ;
      RECT 2.78 1.98 3.04 2.18 ;
      RECT 2.78 2.66 2.98 2.86 ;
      RECT 2.78 2.66 2.98 3.21 ;
      RECT 2.78 3.01 2.98 3.21 ;
      RECT 2.78 3.01 3.04 3.21 ;
      RECT 2.84 0.72 3.04 0.92 ;
      RECT 2.84 0.72 3.1 0.92 ;
      RECT 2.84 1.27 3.04 1.47 ;
      RECT 2.84 1.27 3.1 1.47 ;
      RECT 2.84 1.98 3.04 2.18 ;
      RECT 2.84 1.98 3.1 2.18 ;
      RECT 2.84 3.01 3.04 3.21 ;
      RECT 2.84 3.01 3.1 3.21 ;
      RECT 2.9 0.72 3.1 0.92 ;
      RECT 2.9 0.72 3.15 0.92 ;
      RECT 2.9 1.27 3.1 1.47 ;
      RECT 2.9 1.27 3.15 1.47 ;
      RECT 2.9 1.98 3.1 2.18 ;
      RECT 2.9 1.98 3.15 2.18 ;
      RECT 2.9 3.01 3.1 3.21 ;
      RECT 2.9 3.01 3.15 3.21 ;
      RECT 2.95 0.675 3.15 0.965 ;
      RECT 2.95 0.72 3.15 0.92 ;
      RECT 2.95 1.27 3.15 1.47 ;
      RECT 2.95 1.27 3.16 1.47 ;
      RECT 2.95 1.98 3.15 2.18 ;
      RECT 2.95 1.98 3.16 2.18 ;
      RECT 2.95 3.01 3.15 3.21 ;
      RECT 2.95 3.01 3.16 3.21 ;
      RECT 2.96 1.27 3.16 1.47 ;
      RECT 2.96 1.27 3.22 1.47 ;
      RECT 2.96 1.98 3.16 2.18 ;
      RECT 2.96 1.98 3.22 2.18 ;
      RECT 2.96 2.66 3.16 2.86 ;
      RECT 2.96 2.66 3.16 3.21 ;
      RECT 2.96 2.66 3.22 2.86 ;
      RECT 2.96 3.01 3.16 3.21 ;
      RECT 3.02 1.27 3.22 1.47 ;
      RECT 3.02 1.27 3.28 1.47 ;
      RECT 3.02 1.98 3.22 2.18 ;
      RECT 3.02 1.98 3.28 2.18 ;
      RECT 3.02 2.66 3.22 2.86 ;
      RECT 3.02 2.66 3.22 3.21 ;
      RECT 3.02 3.01 3.22 3.21 ;
      RECT 3.02 3.01 3.28 3.21 ;
      RECT 3.08 1.27 3.28 1.47 ;
      RECT 3.08 1.27 3.34 1.47 ;
      RECT 3.08 1.98 3.28 2.18 ;
      RECT 3.08 1.98 3.34 2.18 ;
      RECT 3.08 3.01 3.28 3.21 ;
      RECT 3.08 3.01 3.34 3.21 ;
      RECT 3.14 1.27 3.34 1.47 ;
      RECT 3.14 1.27 3.4 1.47 ;
      RECT 3.14 1.98 3.34 2.18 ;
      RECT 3.14 1.98 3.4 2.18 ;
      RECT 3.14 2.615 3.34 2.905 ;
      RECT 3.14 2.66 3.34 2.86 ;
      RECT 3.14 2.66 3.4 2.86 ;
      RECT 3.14 3.01 3.34 3.21 ;
      RECT 3.14 3.01 3.4 3.21 ;
      RECT 3.2 1.27 3.4 1.47 ;
      RECT 3.2 1.27 3.46 1.47 ;
      RECT 3.2 1.98 3.4 2.18 ;
      RECT 3.2 1.98 3.46 2.18 ;
      RECT 3.2 2.66 3.4 2.86 ;
      RECT 3.2 2.66 3.4 3.21 ;
      RECT 3.2 2.66 3.46 2.86 ;
      RECT 3.2 3.01 3.4 3.21 ;
      RECT 3.26 1.27 3.46 1.47 ;
      RECT 3.26 1.27 3.52 1.47 ;
      RECT 3.26 1.98 3.46 2.18 ;
      RECT 3.26 1.98 3.52 2.18 ;
      RECT 3.26 2.66 3.46 2.86 ;
      RECT 3.26 2.66 3.46 3.21 ;
      RECT 3.26 3.01 3.46 3.21 ;
      RECT 3.26 3.01 3.52 3.21 ;
      RECT 3.32 1.27 3.52 1.47 ;
      RECT 3.32 1.27 3.54 1.47 ;
      RECT 3.32 1.98 3.52 2.18 ;
      RECT 3.32 1.98 3.54 2.18 ;
      RECT 3.32 3.01 3.52 3.21 ;
      RECT 3.32 3.01 3.54 3.21 ;
      RECT 3.34 1.27 3.54 1.47 ;
      RECT 3.34 1.27 3.58 1.47 ;
      RECT 3.34 1.98 3.54 2.18 ;
      RECT 3.34 1.98 3.58 2.18 ;
      RECT 3.34 3.01 3.54 3.21 ;
      RECT 3.34 3.01 3.58 3.21 ;
      RECT 3.38 0.72 3.58 0.92 ;
      RECT 3.38 0.72 3.58 1.47 ;
      RECT 3.38 0.72 3.64 0.92 ;
      RECT 3.38 1.27 3.58 1.47 ;
      RECT 3.38 1.98 3.58 2.18 ;
      RECT 3.38 1.98 3.64 2.18 ;
      RECT 3.38 3.01 3.58 3.21 ;
      RECT 3.38 3.01 3.64 3.21 ;
      RECT 3.44 0.72 3.64 0.92 ;
      RECT 3.44 0.72 3.7 0.92 ;
      RECT 3.44 1.98 3.64 2.18 ;
      RECT 3.44 1.98 3.7 2.18 ;
      RECT 3.44 2.66 3.64 2.86 ;
      RECT 3.44 2.66 3.64 3.21 ;
      RECT 3.44 2.66 3.7 2.86 ;
      RECT 3.44 3.01 3.64 3.21 ;
      RECT 3.5 0.38 3.7 0.58 ;
      RECT 3.5 0.38 3.7 0.92 ;
      RECT 3.5 0.38 3.76 0.58 ;
      RECT 3.5 0.72 3.7 0.92 ;
      RECT 3.5 1.98 3.7 2.18 ;
      RECT 3.5 1.98 3.76 2.18 ;
      RECT 3.5 2.66 3.7 2.86 ;
      RECT 3.5 2.66 3.7 3.21 ;
      RECT 3.5 3.01 3.7 3.21 ;
      RECT 3.5 3.01 3.76 3.21 ;
      RECT 3.56 0.38 3.76 0.58 ;
      RECT 3.56 0.38 3.795 0.58 ;
      RECT 3.56 1.98 3.76 2.18 ;
      RECT 3.56 1.98 3.795 2.18 ;
      RECT 3.56 3.01 3.76 3.21 ;
      RECT 3.56 3.01 3.795 3.21 ;
      RECT 3.595 0.38 3.795 0.58 ;
      RECT 3.595 0.38 3.82 0.58 ;
      RECT 3.595 1.98 3.795 2.18 ;
      RECT 3.595 1.98 3.82 2.18 ;
      RECT 3.595 3.01 3.795 3.21 ;
      RECT 3.595 3.01 3.82 3.21 ;
      RECT 3.62 0.38 3.82 0.58 ;
      RECT 3.62 0.38 3.88 0.58 ;
      RECT 3.62 1.98 3.82 2.18 ;
      RECT 3.62 1.98 3.88 2.18 ;
      RECT 3.62 3.01 3.82 3.21 ;
      RECT 3.62 3.01 3.88 3.21 ;
      RECT 3.68 0.38 3.88 0.58 ;
      RECT 3.68 0.38 3.88 0.92 ;
      RECT 3.68 0.72 3.88 0.92 ;
      RECT 3.68 0.72 3.94 0.92 ;
      RECT 3.68 1.98 3.88 2.18 ;
      RECT 3.68 1.98 3.94 2.18 ;
      RECT 3.68 2.66 3.88 2.86 ;
      RECT 3.68 2.66 3.88 3.21 ;
      RECT 3.68 2.66 3.94 2.86 ;
      RECT 3.68 3.01 3.88 3.21 ;
      RECT 3.74 0.38 3.94 0.58 ;
      RECT 3.74 0.38 3.94 0.92 ;
      RECT 3.74 0.38 4 0.58 ;
      RECT 3.74 0.72 3.94 0.92 ;
      RECT 3.74 1.98 3.94 2.18 ;
      RECT 3.74 1.98 4 2.18 ;
      RECT 3.74 2.66 3.94 2.86 ;
      RECT 3.74 2.66 3.94 3.21 ;
      RECT 3.74 3.01 3.94 3.21 ;
      RECT 3.74 3.01 4 3.21 ;
      RECT 3.8 0.38 4 0.58 ;
      RECT 3.8 0.38 4.05 0.58 ;
      RECT 3.8 1.98 4 2.18 ;
      RECT 3.8 1.98 4.05 2.18 ;
      RECT 3.8 3.01 4 3.21 ;
      RECT 3.8 3.01 4.05 3.21 ;
      RECT 3.85 0.38 4.05 0.58 ;
      RECT 3.85 0.38 4.06 0.58 ;
      RECT 3.85 1.98 4.05 2.18 ;
      RECT 3.85 1.98 4.06 2.18 ;
      RECT 3.85 3.01 4.05 3.21 ;
      RECT 3.85 3.01 4.06 3.21 ;
      RECT 3.86 0.38 4.06 0.58 ;
      RECT 3.86 0.38 4.12 0.58 ;
      RECT 3.86 1.98 4.06 2.18 ;
      RECT 3.86 1.98 4.12 2.18 ;
      RECT 3.86 3.01 4.06 3.21 ;
      RECT 3.86 3.01 4.12 3.21 ;
      RECT 3.92 0.38 4.12 0.58 ;
      RECT 3.92 0.38 4.12 0.92 ;
      RECT 3.92 0.675 4.12 0.965 ;
      RECT 3.92 0.72 4.12 0.92 ;
      RECT 3.92 1.98 4.12 2.18 ;
      RECT 3.92 1.98 4.18 2.18 ;
      RECT 3.92 2.66 4.12 2.86 ;
      RECT 3.92 2.66 4.12 3.21 ;
      RECT 3.92 2.66 4.18 2.86 ;
      RECT 3.92 3.01 4.12 3.21 ;
      RECT 3.98 1.98 4.18 2.18 ;
      RECT 3.98 1.98 4.24 2.18 ;
      RECT 3.98 2.66 4.18 2.86 ;
      RECT 3.98 2.66 4.18 3.21 ;
      RECT 3.98 3.01 4.18 3.21 ;
      RECT 3.98 3.01 4.24 3.21 ;
      RECT 4.04 1.98 4.24 2.18 ;
      RECT 4.04 1.98 4.3 2.18 ;
      RECT 4.04 3.01 4.24 3.21 ;
      RECT 4.04 3.01 4.3 3.21 ;
      RECT 4.1 1.98 4.3 2.18 ;
      RECT 4.1 1.98 4.36 2.18 ;
      RECT 4.1 3.01 4.3 3.21 ;
      RECT 4.1 3.01 4.36 3.21 ;
      RECT 4.16 1.98 4.36 2.18 ;
      RECT 4.16 1.98 4.42 2.18 ;
      RECT 4.16 2.66 4.36 2.86 ;
      RECT 4.16 2.66 4.36 3.21 ;
      RECT 4.16 2.66 4.42 2.86 ;
      RECT 4.16 3.01 4.36 3.21 ;
      RECT 4.22 1.935 4.42 2.225 ;
      RECT 4.22 1.98 4.42 2.18 ;
      RECT 4.22 2.66 4.42 2.86 ;
      RECT 4.22 2.66 4.42 3.21 ;
      RECT 4.22 3.01 4.42 3.21 ;
      RECT 4.22 3.01 4.44 3.21 ;
      RECT 4.24 3.01 4.44 3.21 ;
      RECT 4.24 3.01 4.48 3.21 ;
      RECT 4.28 3.01 4.48 3.21 ;
      RECT 4.28 3.01 4.54 3.21 ;
      RECT 4.34 3.01 4.54 3.21 ;
      RECT 4.34 3.01 4.6 3.21 ;
      RECT 4.4 1.935 4.6 2.225 ;
      RECT 4.4 1.98 4.6 2.18 ;
      RECT 4.4 1.98 4.66 2.18 ;
      RECT 4.4 2.66 4.6 2.86 ;
      RECT 4.4 2.66 4.6 3.21 ;
      RECT 4.4 2.66 4.66 2.86 ;
      RECT 4.4 3.01 4.6 3.21 ;
      RECT 4.46 1.98 4.66 2.18 ;
      RECT 4.46 1.98 4.695 2.18 ;
      RECT 4.46 2.66 4.66 2.86 ;
      RECT 4.46 2.66 4.66 3.21 ;
      RECT 4.46 3.01 4.66 3.21 ;
      RECT 4.46 3.01 4.695 3.21 ;
      RECT 4.495 1.98 4.695 2.18 ;
      RECT 4.495 1.98 4.72 2.18 ;
      RECT 4.495 3.01 4.695 3.21 ;
      RECT 4.495 3.01 4.72 3.21 ;
      RECT 4.52 1.98 4.72 2.18 ;
      RECT 4.52 1.98 4.725 2.18 ;
      RECT 4.52 3.01 4.72 3.21 ;
      RECT 4.52 3.01 4.725 3.21 ;
      RECT 4.525 1.98 4.725 2.18 ;
      RECT 4.525 1.98 4.78 2.18 ;
      RECT 4.525 3.01 4.725 3.21 ;
      RECT 4.525 3.01 4.78 3.21 ;
      RECT 4.58 1.98 4.78 2.18 ;
      RECT 4.58 1.98 4.84 2.18 ;
      RECT 4.58 3.01 4.78 3.21 ;
      RECT 4.58 3.01 4.84 3.21 ;
      RECT 4.64 1.98 4.84 2.18 ;
      RECT 4.64 1.98 4.9 2.18 ;
      RECT 4.64 2.66 4.84 2.86 ;
      RECT 4.64 2.66 4.84 3.21 ;
      RECT 4.64 2.66 4.9 2.86 ;
      RECT 4.64 3.01 4.84 3.21 ;
      RECT 4.7 1.98 4.9 2.18 ;
      RECT 4.7 1.98 4.96 2.18 ;
      RECT 4.7 2.66 4.9 2.86 ;
      RECT 4.7 2.66 4.9 3.21 ;
      RECT 4.7 3.01 4.9 3.21 ;
      RECT 4.7 3.01 4.96 3.21 ;
      RECT 4.76 1.98 4.96 2.18 ;
      RECT 4.76 1.98 5.02 2.18 ;
      RECT 4.76 3.01 4.96 3.21 ;
      RECT 4.76 3.01 5.02 3.21 ;
      RECT 4.82 1.98 5.02 2.18 ;
      RECT 4.82 1.98 5.08 2.18 ;
      RECT 4.82 3.01 5.02 3.21 ;
      RECT 4.82 3.01 5.08 3.21 ;
      RECT 4.88 1.98 5.08 2.18 ;
      RECT 4.88 1.98 5.14 2.18 ;
      RECT 4.88 2.66 5.08 2.86 ;
      RECT 4.88 2.66 5.08 3.21 ;
      RECT 4.88 2.66 5.14 2.86 ;
      RECT 4.88 3.01 5.08 3.21 ;
      RECT 4.94 1.98 5.14 2.18 ;
      RECT 4.94 1.98 5.2 2.18 ;
      RECT 4.94 2.66 5.14 2.86 ;
      RECT 4.94 2.66 5.14 3.21 ;
      RECT 4.94 3.01 5.14 3.21 ;
      RECT 4.94 3.01 5.2 3.21 ;
      RECT 5 1.98 5.2 2.18 ;
      RECT 5 1.98 5.235 2.18 ;
      RECT 5 3.01 5.2 3.21 ;
      RECT 5 3.01 5.235 3.21 ;
      RECT 5.035 1.98 5.235 2.18 ;
      RECT 5.035 1.98 5.26 2.18 ;
      RECT 5.035 3.01 5.235 3.21 ;
      RECT 5.035 3.01 5.26 3.21 ;
      RECT 5.06 1.98 5.26 2.18 ;
      RECT 5.06 1.98 5.32 2.18 ;
      RECT 5.06 3.01 5.26 3.21 ;
      RECT 5.06 3.01 5.32 3.21 ;
      RECT 5.12 1.98 5.32 2.18 ;
      RECT 5.12 1.98 5.38 2.18 ;
      RECT 5.12 2.615 5.32 2.905 ;
      RECT 5.12 2.66 5.32 2.86 ;
      RECT 5.12 2.66 5.32 3.21 ;
      RECT 5.12 3.01 5.32 3.21 ;
      RECT 5.18 1.98 5.38 2.18 ;
      RECT 5.18 1.98 5.44 2.18 ;
      RECT 5.24 1.98 5.44 2.18 ;
      RECT 5.24 1.98 5.5 2.18 ;
      RECT 5.3 1.98 5.5 2.18 ;
      RECT 5.3 1.98 5.56 2.18 ;
      RECT 5.36 1.98 5.56 2.18 ;
      RECT 5.36 1.98 5.62 2.18 ;
      RECT 5.42 1.935 5.62 2.225 ;
      RECT 5.42 1.98 5.62 2.18 ;
  END
END exvalo_xor2_1

END LIBRARY
