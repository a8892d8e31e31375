# exvalo_and2_1 abstract, written by exvalo layout from the cell's shapes
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exvalo_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exvalo_and2_1 0 0 ;
  SIZE 5.28 BY 3.36 ;
  SYMMETRY X Y ;
  SITE exvalo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 1.29 0.96 1.45 ;
        RECT 0.88 0.74 1.04 0.9 ;
        RECT 0.88 0.74 1.04 1.45 ;
        RECT 0.88 0.74 1.1 0.9 ;
        RECT 0.94 0.74 1.1 0.9 ;
        RECT 0.94 0.74 1.16 0.9 ;
        RECT 1 0.74 1.16 0.9 ;
        RECT 1 0.74 1.195 0.9 ;
        RECT 1.035 0.74 1.195 0.9 ;
        RECT 1.035 0.74 1.195 1.45 ;
        RECT 1.035 1.29 1.195 1.45 ;
        RECT 1.035 1.29 1.22 1.45 ;
        RECT 1.055 1.265 1.345 1.475 ;
        RECT 1.06 1.29 1.22 1.45 ;
        RECT 1.06 1.29 1.28 1.45 ;
        RECT 1.12 1.29 1.28 1.45 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 1.29 4.215 1.45 ;
        RECT 3.975 1.225 4.185 1.515 ;
        RECT 3.975 1.51 4.185 1.625 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.885 0.4 5.145 0.9 ;
        RECT 4.885 1.97 5.145 2.81 ;
        RECT 4.935 0.4 5.145 0.69 ;
        RECT 4.935 0.74 5.095 0.9 ;
        RECT 4.935 0.74 5.095 1.45 ;
        RECT 4.935 1.29 5.095 1.45 ;
        RECT 4.935 1.29 5.095 1.82 ;
        RECT 4.935 1.66 5.095 1.82 ;
        RECT 4.935 1.66 5.095 2.16 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 5.28 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.4 0.44 0.56 ;
      RECT 0.28 0.4 0.44 0.9 ;
      RECT 0.28 0.74 0.44 0.9 ;
      RECT 0.28 0.74 0.44 1.45 ;
      RECT 0.28 1.29 0.44 1.45 ;
      RECT 0.28 1.29 0.44 1.82 ;
      RECT 0.28 1.66 0.44 1.82 ;
      RECT 0.28 1.66 0.44 2.16 ;
      RECT 0.28 2 0.44 2.16 ;
      RECT 0.28 2 0.44 2.5 ;
      RECT 0.28 2 0.5 2.16 ;
      RECT 0.28 2.34 0.44 2.5 ;
      RECT 0.28 2.34 0.44 2.84 ;
      RECT 0.31 0.4 0.57 0.56 ;
      RECT 0.31 2.65 0.57 2.81 ;
      RECT 0.34 2 0.5 2.16 ;
      RECT 0.34 2 0.52 2.16 ;
      RECT 0.36 2 0.52 2.16 ;
      RECT 0.36 2 0.56 2.16 ;
      RECT 0.4 2 0.56 2.16 ;
      RECT 0.4 2 0.62 2.16 ;
      RECT 0.46 2 0.62 2.16 ;
      RECT 0.46 2 0.68 2.16 ;
      RECT 0.52 2 0.68 2.16 ;
      RECT 0.52 2 0.74 2.16 ;
      RECT 0.58 2 0.74 2.16 ;
      RECT 0.58 2 0.8 2.16 ;
      RECT 0.64 2 0.8 2.16 ;
      RECT 0.64 2 0.86 2.16 ;
      RECT 0.7 2 0.86 2.16 ;
      RECT 0.7 2 0.91 2.16 ;
      RECT 0.75 2 0.91 2.16 ;
      RECT 0.75 2 0.92 2.16 ;
      RECT 0.76 2 0.92 2.16 ;
      RECT 0.76 2 0.98 2.16 ;
      RECT 0.815 1.975 1.105 2.185 ;
      RECT 0.82 2 0.98 2.16 ;
      RECT 0.82 2 1.04 2.16 ;
      RECT 0.88 2 1.04 2.16 ;
      RECT 0.985 0 1.245 0.56 ;
      RECT 0.985 0.4 1.245 0.56 ;
      RECT 1.29 2.65 1.55 2.81 ;
      RECT 1.29 2.65 1.55 3.36 ;
      RECT 1.495 0.4 1.755 0.56 ;
      RECT 1.6 0.4 1.76 0.56 ;
      RECT 1.6 0.4 1.76 0.9 ;
      RECT 1.6 0.74 1.76 0.9 ;
      RECT 1.6 0.74 1.82 0.9 ;
      RECT 1.655 0.715 1.945 0.925 ;
      RECT 1.66 0.74 1.82 0.9 ;
      RECT 1.66 0.74 1.88 0.9 ;
      RECT 1.72 0.74 1.88 0.9 ;
      RECT 1.84 1.29 2 1.45 ;
      RECT 1.84 1.29 2 1.82 ;
      RECT 1.84 1.29 2.06 1.45 ;
      RECT 1.84 1.66 2 1.82 ;
      RECT 1.84 1.66 2 2.16 ;
      RECT 1.84 2 2 2.16 ;
      RECT 1.84 2 2 2.5 ;
      RECT 1.84 2.34 2 2.5 ;
      RECT 1.84 2.34 2 2.84 ;
      RECT 1.84 2.68 2 2.84 ;
      RECT 1.84 2.68 2.06 2.84 ;
      RECT 1.9 1.29 2.06 1.45 ;
      RECT 1.9 1.29 2.095 1.45 ;
      RECT 1.9 2.68 2.06 2.84 ;
      RECT 1.9 2.68 2.095 2.84 ;
      RECT 1.935 1.29 2.095 1.45 ;
      RECT 1.935 1.29 2.12 1.45 ;
      RECT 1.935 2.68 2.095 2.84 ;
      RECT 1.935 2.68 2.12 2.84 ;
      RECT 1.96 1.29 2.12 1.45 ;
      RECT 1.96 1.29 2.18 1.45 ;
      RECT 1.96 2.68 2.12 2.84 ;
      RECT 1.96 2.68 2.18 2.84 ;
      RECT 2.02 1.29 2.18 1.45 ;
      RECT 2.02 1.29 2.24 1.45 ;
      RECT 2.02 2.68 2.18 2.84 ;
      RECT 2.02 2.68 2.24 2.84 ;
      RECT 2.08 1.29 2.24 1.45 ;
      RECT 2.08 1.29 2.3 1.45 ;
      RECT 2.08 2.68 2.24 2.84 ;
      RECT 2.08 2.68 2.3 2.84 ;
      RECT 2.14 1.29 2.3 1.45 ;
      RECT 2.14 1.29 2.36 1.45 ;
      RECT 2.14 2.68 2.3 2.84 ;
      RECT 2.14 2.68 2.36 2.84 ;
      RECT 2.2 0.4 2.36 0.56 ;
      RECT 2.2 0.4 2.36 0.9 ;
      RECT 2.2 0.74 2.36 0.9 ;
      RECT 2.2 0.74 2.36 1.45 ;
      RECT 2.2 1.29 2.36 1.45 ;
      RECT 2.26 1.975 2.55 2.185 ;
      RECT 2.275 0.4 2.535 0.56 ;
      RECT 2.275 2.65 2.535 2.81 ;
      RECT 2.315 2.655 2.605 2.865 ;
      RECT 2.325 2 2.485 2.16 ;
      RECT 2.325 2 2.54 2.16 ;
      RECT 2.38 2 2.54 2.16 ;
      RECT 2.38 2 2.6 2.16 ;
      RECT 2.44 2 2.6 2.16 ;
      RECT 2.44 2 2.66 2.16 ;
      RECT 2.5 1.66 2.66 1.82 ;
      RECT 2.5 1.66 2.66 2.16 ;
      RECT 2.5 1.66 2.72 1.82 ;
      RECT 2.5 2 2.66 2.16 ;
      RECT 2.56 1.29 2.72 1.45 ;
      RECT 2.56 1.29 2.72 1.82 ;
      RECT 2.56 1.29 2.78 1.45 ;
      RECT 2.56 1.66 2.72 1.82 ;
      RECT 2.62 1.29 2.78 1.45 ;
      RECT 2.665 1.29 2.925 1.45 ;
      RECT 2.92 2.34 3.08 2.5 ;
      RECT 2.92 2.34 3.08 2.84 ;
      RECT 2.92 2.34 3.14 2.5 ;
      RECT 2.92 2.68 3.08 2.84 ;
      RECT 2.92 2.68 3.08 3.19 ;
      RECT 2.92 3.03 3.08 3.19 ;
      RECT 2.92 3.03 3.14 3.19 ;
      RECT 2.98 2.34 3.14 2.5 ;
      RECT 2.98 2.34 3.2 2.5 ;
      RECT 2.98 3.03 3.14 3.19 ;
      RECT 2.98 3.03 3.2 3.19 ;
      RECT 3.04 2 3.2 2.16 ;
      RECT 3.04 2 3.2 2.5 ;
      RECT 3.04 2 3.26 2.16 ;
      RECT 3.04 2.34 3.2 2.5 ;
      RECT 3.04 3.03 3.2 3.19 ;
      RECT 3.04 3.03 3.26 3.19 ;
      RECT 3.055 0.4 3.315 0.56 ;
      RECT 3.1 1.66 3.26 1.82 ;
      RECT 3.1 1.66 3.26 2.16 ;
      RECT 3.1 1.66 3.265 1.82 ;
      RECT 3.1 2 3.26 2.16 ;
      RECT 3.1 3.03 3.26 3.19 ;
      RECT 3.1 3.03 3.265 3.19 ;
      RECT 3.105 0.4 3.265 0.9 ;
      RECT 3.105 0.74 3.265 0.9 ;
      RECT 3.105 0.74 3.265 1.45 ;
      RECT 3.105 1.29 3.265 1.45 ;
      RECT 3.105 1.29 3.265 1.82 ;
      RECT 3.105 1.66 3.265 1.82 ;
      RECT 3.105 3.03 3.265 3.19 ;
      RECT 3.105 3.03 3.32 3.19 ;
      RECT 3.16 3.03 3.32 3.19 ;
      RECT 3.16 3.03 3.38 3.19 ;
      RECT 3.22 3.03 3.38 3.19 ;
      RECT 3.22 3.03 3.44 3.19 ;
      RECT 3.28 3.03 3.44 3.19 ;
      RECT 3.28 3.03 3.5 3.19 ;
      RECT 3.31 2.65 3.57 2.81 ;
      RECT 3.34 3.03 3.5 3.19 ;
      RECT 3.34 3.03 3.52 3.19 ;
      RECT 3.36 3.03 3.52 3.19 ;
      RECT 3.36 3.03 3.56 3.19 ;
      RECT 3.4 3.03 3.56 3.19 ;
      RECT 3.4 3.03 3.62 3.19 ;
      RECT 3.455 1.975 3.745 2.185 ;
      RECT 3.46 2.68 3.68 2.84 ;
      RECT 3.46 3.03 3.62 3.19 ;
      RECT 3.46 3.03 3.68 3.19 ;
      RECT 3.52 2 3.68 2.16 ;
      RECT 3.52 2 3.74 2.16 ;
      RECT 3.52 2.68 3.68 2.84 ;
      RECT 3.52 2.68 3.74 2.84 ;
      RECT 3.52 3.03 3.68 3.19 ;
      RECT 3.52 3.03 3.74 3.19 ;
      RECT 3.565 0.4 3.825 0.56 ;
      RECT 3.58 2 3.74 2.16 ;
      RECT 3.58 2 3.775 2.16 ;
      RECT 3.58 2.68 3.74 2.84 ;
      RECT 3.58 2.68 3.775 2.84 ;
      RECT 3.58 3.03 3.74 3.19 ;
      RECT 3.58 3.03 3.775 3.19 ;
      RECT 3.615 0.4 3.775 0.56 ;
      RECT 3.615 0.4 3.775 0.9 ;
      RECT 3.615 0.74 3.775 0.9 ;
      RECT 3.615 0.74 3.775 1.45 ;
      RECT 3.615 1.29 3.775 1.45 ;
      RECT 3.615 1.29 3.775 1.82 ;
      RECT 3.615 1.66 3.775 1.82 ;
      RECT 3.615 1.66 3.775 2.16 ;
      RECT 3.615 2 3.775 2.16 ;
      RECT 3.615 2 3.8 2.16 ;
      RECT 3.615 2.68 3.775 2.84 ;
      RECT 3.615 2.68 3.8 2.84 ;
      RECT 3.615 3.03 3.775 3.19 ;
      RECT 3.615 3.03 3.8 3.19 ;
      RECT 3.64 2 3.8 2.16 ;
      RECT 3.64 2 3.86 2.16 ;
      RECT 3.64 2.68 3.8 2.84 ;
      RECT 3.64 2.68 3.86 2.84 ;
      RECT 3.64 3.03 3.8 3.19 ;
      RECT 3.64 3.03 3.86 3.19 ;
      RECT 3.7 2 3.86 2.16 ;
      RECT 3.7 2 3.86 2.5 ;
      RECT 3.7 2.34 3.86 2.5 ;
      RECT 3.7 2.34 3.92 2.5 ;
      RECT 3.7 2.68 3.86 2.84 ;
      RECT 3.7 2.68 3.92 2.84 ;
      RECT 3.7 3.03 3.86 3.19 ;
      RECT 3.7 3.03 3.92 3.19 ;
      RECT 3.76 2.34 3.92 2.5 ;
      RECT 3.76 2.34 3.92 2.84 ;
      RECT 3.76 2.68 3.92 2.84 ;
      RECT 3.76 3.03 3.92 3.19 ;
      RECT 3.76 3.03 3.98 3.19 ;
      RECT 3.82 3.03 3.98 3.19 ;
      RECT 3.82 3.03 4.04 3.19 ;
      RECT 3.88 3.03 4.04 3.19 ;
      RECT 3.88 3.03 4.1 3.19 ;
      RECT 3.94 3.03 4.1 3.19 ;
      RECT 3.94 3.03 4.16 3.19 ;
      RECT 4 3.03 4.16 3.19 ;
      RECT 4 3.03 4.165 3.19 ;
      RECT 4.005 3.03 4.165 3.19 ;
      RECT 4.005 3.03 4.22 3.19 ;
      RECT 4.06 3.03 4.22 3.19 ;
      RECT 4.06 3.03 4.28 3.19 ;
      RECT 4.12 3.03 4.28 3.19 ;
      RECT 4.12 3.03 4.34 3.19 ;
      RECT 4.18 3.03 4.34 3.19 ;
      RECT 4.225 2.65 4.485 2.81 ;
      RECT 4.225 2.65 4.485 3.36 ;
      RECT 4.24 0 4.5 0.56 ;
      RECT 4.24 0.4 4.5 0.56 ;
      RECT 4.415 1.265 4.705 1.475 ;
      RECT 4.415 1.47 4.705 1.56 ;
      RECT 4.48 1.29 4.64 1.45 ;
      RECT 4.495 1.29 4.755 1.45 ;
    LAYER Metal2 ;
      RECT 0.86 1.935 1.06 2.225 ;
      RECT 0.86 1.98 1.06 2.18 ;
      RECT 0.86 1.98 1.12 2.18 ;
      RECT 0.92 1.98 1.12 2.18 ;
      RECT 0.92 1.98 1.18 2.18 ;
      RECT 0.98 1.98 1.18 2.18 ;
      RECT 0.98 1.98 1.215 2.18 ;
      RECT 1.015 1.98 1.215 2.18 ;
      RECT 1.015 1.98 1.24 2.18 ;
      RECT 1.04 1.98 1.24 2.18 ;
      RECT 1.04 1.98 1.3 2.18 ;
      RECT 1.1 1.98 1.3 2.18 ;
      RECT 1.1 1.98 1.36 2.18 ;
      RECT 1.16 1.98 1.36 2.18 ;
      RECT 1.16 1.98 1.42 2.18 ;
      RECT 1.22 1.98 1.42 2.18 ;
      RECT 1.22 1.98 1.48 2.18 ;
      RECT 1.28 1.98 1.48 2.18 ;
      RECT 1.28 1.98 1.52 2.18 ;
      RECT 1.32 1.98 1.52 2.18 ;
      RECT 1.32 1.98 1.54 2.18 ;
      RECT 1.34 1.98 1.54 2.18 ;
      RECT 1.34 1.98 1.6 2.18 ;
      RECT 1.4 1.98 1.6 2.18 ;
      RECT 1.4 1.98 1.66 2.18 ;
      RECT 1.46 1.98 1.66 2.18 ;
      RECT 1.46 1.98 1.72 2.18 ;
      RECT 1.52 1.98 1.72 2.18 ;
      RECT 1.52 1.98 1.725 2.18 ;
      RECT 1.525 1.98 1.725 2.18 ;
      RECT 1.525 1.98 1.78 2.18 ;
      RECT 1.58 1.98 1.78 2.18 ;
      RECT 1.58 1.98 1.84 2.18 ;
      RECT 1.64 1.98 1.84 2.18 ;
      RECT 1.64 1.98 1.9 2.18 ;
      RECT 1.7 0.675 1.9 0.965 ;
      RECT 1.7 0.72 1.9 0.92 ;
      RECT 1.7 0.72 1.96 0.92 ;
      RECT 1.7 1.98 1.9 2.18 ;
      RECT 1.7 1.98 1.96 2.18 ;
      RECT 1.76 0.72 1.96 0.92 ;
      RECT 1.76 0.72 2.02 0.92 ;
      RECT 1.76 1.98 1.96 2.18 ;
      RECT 1.76 1.98 2.02 2.18 ;
      RECT 1.82 0.72 2.02 0.92 ;
      RECT 1.82 0.72 2.08 0.92 ;
      RECT 1.82 1.98 2.02 2.18 ;
      RECT 1.82 1.98 2.08 2.18 ;
      RECT 1.88 0.38 2.08 0.58 ;
      RECT 1.88 0.38 2.08 0.92 ;
      RECT 1.88 0.38 2.115 0.58 ;
      RECT 1.88 0.72 2.08 0.92 ;
      RECT 1.88 1.98 2.08 2.18 ;
      RECT 1.88 1.98 2.115 2.18 ;
      RECT 1.915 0.38 2.115 0.58 ;
      RECT 1.915 0.38 2.14 0.58 ;
      RECT 1.915 1.98 2.115 2.18 ;
      RECT 1.915 1.98 2.14 2.18 ;
      RECT 1.94 0.38 2.14 0.58 ;
      RECT 1.94 0.38 2.2 0.58 ;
      RECT 1.94 1.98 2.14 2.18 ;
      RECT 1.94 1.98 2.2 2.18 ;
      RECT 2 0.38 2.2 0.58 ;
      RECT 2 0.38 2.26 0.58 ;
      RECT 2 1.98 2.2 2.18 ;
      RECT 2 1.98 2.26 2.18 ;
      RECT 2.06 0.15 2.26 0.35 ;
      RECT 2.06 0.15 2.26 0.58 ;
      RECT 2.06 0.15 2.32 0.35 ;
      RECT 2.06 0.38 2.26 0.58 ;
      RECT 2.06 1.98 2.26 2.18 ;
      RECT 2.06 1.98 2.32 2.18 ;
      RECT 2.12 0.15 2.32 0.35 ;
      RECT 2.12 0.15 2.38 0.35 ;
      RECT 2.12 1.98 2.32 2.18 ;
      RECT 2.12 1.98 2.38 2.18 ;
      RECT 2.18 0.15 2.38 0.35 ;
      RECT 2.18 0.15 2.44 0.35 ;
      RECT 2.18 1.98 2.38 2.18 ;
      RECT 2.18 1.98 2.44 2.18 ;
      RECT 2.24 0.15 2.44 0.35 ;
      RECT 2.24 0.15 2.44 0.58 ;
      RECT 2.24 0.38 2.44 0.58 ;
      RECT 2.24 0.38 2.5 0.58 ;
      RECT 2.24 1.98 2.44 2.18 ;
      RECT 2.24 1.98 2.5 2.18 ;
      RECT 2.3 0.38 2.5 0.58 ;
      RECT 2.3 0.38 2.505 0.58 ;
      RECT 2.3 1.98 2.5 2.18 ;
      RECT 2.3 1.98 2.505 2.18 ;
      RECT 2.305 0.38 2.505 0.58 ;
      RECT 2.305 0.38 2.56 0.58 ;
      RECT 2.305 1.935 2.505 2.225 ;
      RECT 2.305 1.98 2.505 2.18 ;
      RECT 2.36 0.38 2.56 0.58 ;
      RECT 2.36 0.38 2.62 0.58 ;
      RECT 2.36 2.615 2.56 2.905 ;
      RECT 2.36 2.66 2.56 2.86 ;
      RECT 2.36 2.66 2.56 3.21 ;
      RECT 2.36 3.01 2.56 3.21 ;
      RECT 2.36 3.01 2.62 3.21 ;
      RECT 2.42 0.15 2.62 0.35 ;
      RECT 2.42 0.15 2.62 0.58 ;
      RECT 2.42 0.15 2.68 0.35 ;
      RECT 2.42 0.38 2.62 0.58 ;
      RECT 2.42 3.01 2.62 3.21 ;
      RECT 2.42 3.01 2.68 3.21 ;
      RECT 2.48 0.15 2.68 0.35 ;
      RECT 2.48 0.15 2.74 0.35 ;
      RECT 2.48 3.01 2.68 3.21 ;
      RECT 2.48 3.01 2.74 3.21 ;
      RECT 2.54 0.15 2.74 0.35 ;
      RECT 2.54 0.15 2.8 0.35 ;
      RECT 2.54 2.66 2.74 2.86 ;
      RECT 2.54 2.66 2.74 3.21 ;
      RECT 2.54 2.66 2.8 2.86 ;
      RECT 2.54 3.01 2.74 3.21 ;
      RECT 2.6 0.15 2.8 0.35 ;
      RECT 2.6 0.15 2.8 0.58 ;
      RECT 2.6 0.38 2.8 0.58 ;
      RECT 2.6 0.38 2.86 0.58 ;
      RECT 2.6 2.66 2.8 2.86 ;
      RECT 2.6 2.66 2.8 3.21 ;
      RECT 2.6 3.01 2.8 3.21 ;
      RECT 2.6 3.01 2.86 3.21 ;
      RECT 2.66 0.15 2.86 0.35 ;
      RECT 2.66 0.15 2.86 0.58 ;
      RECT 2.66 0.15 2.895 0.35 ;
      RECT 2.66 0.38 2.86 0.58 ;
      RECT 2.66 3.01 2.86 3.21 ;
      RECT 2.66 3.01 2.895 3.21 ;
      RECT 2.695 0.15 2.895 0.35 ;
      RECT 2.695 0.15 2.92 0.35 ;
      RECT 2.695 3.01 2.895 3.21 ;
      RECT 2.695 3.01 2.92 3.21 ;
      RECT 2.72 0.15 2.92 0.35 ;
      RECT 2.72 0.15 2.98 0.35 ;
      RECT 2.72 3.01 2.92 3.21 ;
      RECT 2.72 3.01 2.98 3.21 ;
      RECT 2.78 0.15 2.98 0.35 ;
      RECT 2.78 0.15 3.04 0.35 ;
      RECT 2.78 2.66 2.98 2.86 ;
      RECT 2.78 2.66 2.98 3.21 ;
      RECT 2.78 2.66 3.04 2.86 ;
      RECT 2.78 3.01 2.98 3.21 ;
      RECT 2.84 0.15 3.04 0.35 ;
      RECT 2.84 0.15 3.04 0.58 ;
      RECT 2.84 0.38 3.04 0.58 ;
      RECT 2.84 0.38 3.1 0.58 ;
      RECT 2.84 2.66 3.04 2.86 ;
      RECT 2.84 2.66 3.04 3.21 ;
      RECT 2.84 3.01 3.04 3.21 ;
      RECT 2.84 3.01 3.1 3.21 ;
      RECT 2.9 0.15 3.1 0.35 ;
      RECT 2.9 0.15 3.1 0.58 ;
      RECT 2.9 0.15 3.16 0.35 ;
      RECT 2.9 0.38 3.1 0.58 ;
      RECT 2.9 3.01 3.1 3.21 ;
      RECT 2.9 3.01 3.16 3.21 ;
      RECT 2.96 0.15 3.16 0.35 ;
      RECT 2.96 0.15 3.22 0.35 ;
      RECT 2.96 3.01 3.16 3.21 ;
      RECT 2.96 3.01 3.22 3.21 ;
      RECT 3.02 0.15 3.22 0.35 ;
      RECT 3.02 0.15 3.28 0.35 ;
      RECT 3.02 2.66 3.22 2.86 ;
      RECT 3.02 2.66 3.22 3.21 ;
      RECT 3.02 2.66 3.28 2.86 ;
      RECT 3.02 3.01 3.22 3.21 ;
      RECT 3.08 0.15 3.28 0.35 ;
      RECT 3.08 0.15 3.285 0.35 ;
      RECT 3.08 2.66 3.28 2.86 ;
      RECT 3.08 2.66 3.285 2.86 ;
      RECT 3.085 0.15 3.285 0.35 ;
      RECT 3.085 0.15 3.285 0.58 ;
      RECT 3.085 0.38 3.285 0.58 ;
      RECT 3.085 0.38 3.34 0.58 ;
      RECT 3.085 2.66 3.285 2.86 ;
      RECT 3.085 2.66 3.34 2.86 ;
      RECT 3.14 0.15 3.34 0.35 ;
      RECT 3.14 0.15 3.34 0.58 ;
      RECT 3.14 0.15 3.4 0.35 ;
      RECT 3.14 0.38 3.34 0.58 ;
      RECT 3.14 2.66 3.34 2.86 ;
      RECT 3.14 2.66 3.4 2.86 ;
      RECT 3.2 0.15 3.4 0.35 ;
      RECT 3.2 0.15 3.46 0.35 ;
      RECT 3.2 2.66 3.4 2.86 ;
      RECT 3.2 2.66 3.4 3.21 ;
      RECT 3.2 3.01 3.4 3.21 ;
      RECT 3.2 3.01 3.46 3.21 ;
      RECT 3.26 0.15 3.46 0.35 ;
      RECT 3.26 0.15 3.52 0.35 ;
      RECT 3.26 3.01 3.46 3.21 ;
      RECT 3.26 3.01 3.52 3.21 ;
      RECT 3.32 0.15 3.52 0.35 ;
      RECT 3.32 0.15 3.52 0.58 ;
      RECT 3.32 0.38 3.52 0.58 ;
      RECT 3.32 0.38 3.54 0.58 ;
      RECT 3.32 3.01 3.52 3.21 ;
      RECT 3.32 3.01 3.54 3.21 ;
      RECT 3.34 0.38 3.54 0.58 ;
      RECT 3.34 0.38 3.58 0.58 ;
      RECT 3.34 3.01 3.54 3.21 ;
      RECT 3.34 3.01 3.58 3.21 ;
      RECT 3.38 0.38 3.58 0.58 ;
      RECT 3.38 0.38 3.64 0.58 ;
      RECT 3.38 2.66 3.58 2.86 ;
      RECT 3.38 2.66 3.58 3.21 ;
      RECT 3.38 2.66 3.64 2.86 ;
      RECT 3.38 3.01 3.58 3.21 ;
      RECT 3.44 0.38 3.64 0.58 ;
      RECT 3.44 0.38 3.7 0.58 ;
      RECT 3.44 2.66 3.64 2.86 ;
      RECT 3.44 2.66 3.7 2.86 ;
      RECT 3.5 0.38 3.7 0.58 ;
      RECT 3.5 0.38 3.7 0.92 ;
      RECT 3.5 0.72 3.7 0.92 ;
      RECT 3.5 0.72 3.76 0.92 ;
      RECT 3.5 1.935 3.7 2.225 ;
      RECT 3.5 1.98 3.7 2.18 ;
      RECT 3.5 1.98 3.76 2.18 ;
      RECT 3.5 2.66 3.7 2.86 ;
      RECT 3.5 2.66 3.76 2.86 ;
      RECT 3.56 0.72 3.76 0.92 ;
      RECT 3.56 0.72 3.76 1.47 ;
      RECT 3.56 1.27 3.76 1.47 ;
      RECT 3.56 1.27 3.76 1.84 ;
      RECT 3.56 1.64 3.76 1.84 ;
      RECT 3.56 1.64 3.76 2.18 ;
      RECT 3.56 1.98 3.76 2.18 ;
      RECT 3.56 2.66 3.76 2.86 ;
      RECT 3.56 2.66 3.76 3.21 ;
      RECT 3.56 3.01 3.76 3.21 ;
      RECT 3.56 3.01 3.795 3.21 ;
      RECT 3.595 3.01 3.795 3.21 ;
      RECT 3.595 3.01 3.82 3.21 ;
      RECT 3.62 3.01 3.82 3.21 ;
      RECT 3.62 3.01 3.88 3.21 ;
      RECT 3.68 3.01 3.88 3.21 ;
      RECT 3.68 3.01 3.94 3.21 ;
      RECT 3.74 2.66 3.94 2.86 ;
      RECT 3.74 2.66 3.94 3.21 ;
      RECT 3.74 2.66 4 2.86 ;
      RECT 3.74 3.01 3.94 3.21 ;
      RECT 3.8 2.66 4 2.86 ;
      RECT 3.8 2.66 4.06 2.86 ;
      RECT 3.86 2.66 4.06 2.86 ;
      RECT 3.86 2.66 4.12 2.86 ;
      RECT 3.92 2.32 4.12 2.52 ;
      RECT 3.92 2.32 4.12 2.86 ;
      RECT 3.92 2.32 4.18 2.52 ;
      RECT 3.92 2.66 4.12 2.86 ;
      RECT 3.98 2.32 4.18 2.52 ;
      RECT 3.98 2.32 4.185 2.52 ;
      RECT 3.985 2.32 4.185 2.52 ;
      RECT 3.985 2.32 4.24 2.52 ;
      RECT 4.04 1.64 4.24 1.84 ;
      RECT 4.04 1.64 4.24 2.18 ;
      RECT 4.04 1.64 4.3 1.84 ;
      RECT 4.04 1.98 4.24 2.18 ;
      RECT 4.04 1.98 4.24 2.52 ;
      RECT 4.04 2.32 4.24 2.52 ;
      RECT 4.1 1.64 4.3 1.84 ;
      RECT 4.1 1.64 4.36 1.84 ;
      RECT 4.16 1.64 4.36 1.84 ;
      RECT 4.16 1.64 4.42 1.84 ;
      RECT 4.22 1.27 4.42 1.47 ;
      RECT 4.22 1.27 4.42 1.84 ;
      RECT 4.22 1.27 4.455 1.47 ;
      RECT 4.22 1.64 4.42 1.84 ;
      RECT 4.255 1.27 4.455 1.47 ;
      RECT 4.255 1.27 4.47 1.47 ;
      RECT 4.27 1.27 4.47 1.47 ;
      RECT 4.27 1.27 4.48 1.47 ;
      RECT 4.28 1.27 4.48 1.47 ;
      RECT 4.28 1.27 4.54 1.47 ;
      RECT 4.34 1.27 4.54 1.47 ;
      RECT 4.34 1.27 4.6 1.47 ;
      RECT 4.4 1.27 4.6 1.47 ;
      RECT 4.4 1.27 4.6 1.84 ;
      RECT 4.4 1.64 4.6 1.84 ;
      RECT 4.4 1.64 4.66 1.84 ;
      RECT 4.46 1.225 4.66 1.515 ;
      RECT 4.46 1.27 4.66 1.47 ;
      RECT 4.46 1.27 4.66 1.84 ;
      RECT 4.46 1.64 4.66 1.84 ;
  END
END exvalo_and2_1

END LIBRARY
