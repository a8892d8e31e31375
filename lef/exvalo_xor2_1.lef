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
        RECT 0.9 1.29 0.96 1.45 ;
        RECT 0.955 1.29 1.215 1.45 ;
        RECT 1.095 1.16 1.305 1.45 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.395 1.29 5.655 1.45 ;
        RECT 5.395 1.445 5.655 1.545 ;
        RECT 5.415 1.16 5.625 1.45 ;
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
        RECT 6.375 0.74 6.535 1.45 ;
        RECT 6.375 1.29 6.535 1.82 ;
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
      RECT 0.52 0.4 0.68 0.9 ;
      RECT 0.52 0.74 0.68 1.45 ;
      RECT 0.52 1.29 0.68 1.82 ;
      RECT 0.52 1.66 0.68 2.16 ;
      RECT 0.52 1.66 0.74 1.82 ;
      RECT 0.52 2 0.68 2.5 ;
      RECT 0.52 2.34 0.68 2.84 ;
      RECT 0.565 0.4 0.825 0.56 ;
      RECT 0.565 2.65 0.825 2.81 ;
      RECT 0.58 1.66 0.775 1.82 ;
      RECT 0.615 1.66 0.8 1.82 ;
      RECT 0.64 1.66 0.86 1.82 ;
      RECT 0.7 1.66 0.92 1.82 ;
      RECT 0.76 1.66 0.98 1.82 ;
      RECT 0.82 1.66 1.04 1.82 ;
      RECT 0.88 1.66 1.1 1.82 ;
      RECT 0.94 1.66 1.16 1.82 ;
      RECT 1 1.66 1.165 1.82 ;
      RECT 1.005 1.66 1.22 1.82 ;
      RECT 1.06 1.66 1.28 1.82 ;
      RECT 1.12 1.66 1.34 1.82 ;
      RECT 1.18 1.66 1.4 1.82 ;
      RECT 1.21 2.65 1.47 2.81 ;
      RECT 1.21 2.65 1.47 3.36 ;
      RECT 1.24 0 1.5 0.56 ;
      RECT 1.24 0.4 1.5 0.56 ;
      RECT 1.24 1.66 1.42 1.82 ;
      RECT 1.26 1.66 1.45 1.82 ;
      RECT 1.29 1.66 1.46 1.82 ;
      RECT 1.3 1.66 1.52 1.82 ;
      RECT 1.36 1.66 1.58 1.82 ;
      RECT 1.42 1.66 1.64 1.82 ;
      RECT 1.48 1.66 1.7 1.82 ;
      RECT 1.54 1.66 1.76 1.82 ;
      RECT 1.6 1.66 1.82 1.82 ;
      RECT 1.66 1.66 1.88 1.82 ;
      RECT 1.72 1.66 1.94 1.82 ;
      RECT 1.735 2.655 2.025 2.865 ;
      RECT 1.75 0.4 2.01 0.56 ;
      RECT 1.75 2.65 2.01 2.81 ;
      RECT 1.78 1.66 1.96 1.82 ;
      RECT 1.8 0.4 1.96 0.9 ;
      RECT 1.8 0.74 2 0.9 ;
      RECT 1.8 1.66 2 1.82 ;
      RECT 1.84 0.74 2.06 0.9 ;
      RECT 1.84 1.66 2.06 1.82 ;
      RECT 1.9 0.74 2.12 0.9 ;
      RECT 1.9 1.66 2.12 1.82 ;
      RECT 1.96 0.74 2.18 0.9 ;
      RECT 1.96 1.66 2.18 1.82 ;
      RECT 2.015 1.265 2.305 1.475 ;
      RECT 2.02 0.74 2.24 0.9 ;
      RECT 2.02 1.66 2.24 1.82 ;
      RECT 2.02 2.655 2.17 2.865 ;
      RECT 2.08 0.74 2.3 0.9 ;
      RECT 2.08 1.29 2.24 1.82 ;
      RECT 2.14 0.74 2.35 0.9 ;
      RECT 2.165 0.675 2.375 0.965 ;
      RECT 2.495 1.975 2.785 2.185 ;
      RECT 2.53 0.4 2.79 0.56 ;
      RECT 2.53 2.65 2.79 2.81 ;
      RECT 2.56 0.4 2.72 0.9 ;
      RECT 2.56 0.74 2.72 1.45 ;
      RECT 2.56 1.29 2.72 1.82 ;
      RECT 2.56 1.66 2.72 2.16 ;
      RECT 2.56 2 2.72 2.5 ;
      RECT 2.56 2.34 2.72 2.84 ;
      RECT 2.92 1.29 3.18 1.45 ;
      RECT 2.945 1.225 3.155 1.515 ;
      RECT 2.945 1.51 3.155 1.625 ;
      RECT 2.975 2.655 3.265 2.865 ;
      RECT 3.04 2.68 3.26 2.84 ;
      RECT 3.1 2.68 3.32 2.84 ;
      RECT 3.16 2.68 3.38 2.84 ;
      RECT 3.22 2.34 3.38 2.84 ;
      RECT 3.22 2.34 3.44 2.5 ;
      RECT 3.28 2 3.44 2.5 ;
      RECT 3.28 2 3.5 2.16 ;
      RECT 3.31 0.4 3.57 0.56 ;
      RECT 3.34 2 3.52 2.16 ;
      RECT 3.36 0.4 3.52 0.9 ;
      RECT 3.36 0.74 3.52 1.45 ;
      RECT 3.36 1.29 3.52 1.82 ;
      RECT 3.36 1.66 3.52 2.16 ;
      RECT 3.565 2.65 3.825 2.81 ;
      RECT 3.7 2.68 3.92 2.84 ;
      RECT 3.76 2.68 3.98 2.84 ;
      RECT 3.82 0.4 3.98 0.9 ;
      RECT 3.82 0.4 4.08 0.56 ;
      RECT 3.82 0.74 3.98 1.45 ;
      RECT 3.82 1.29 3.98 1.82 ;
      RECT 3.82 1.66 3.98 2.16 ;
      RECT 3.82 2 3.98 2.5 ;
      RECT 3.82 2.34 3.98 2.84 ;
      RECT 3.94 0.4 4.1 0.9 ;
      RECT 3.94 0.74 4.16 0.9 ;
      RECT 3.975 0.675 4.185 0.965 ;
      RECT 4.21 1.29 4.47 1.45 ;
      RECT 4.36 1.29 4.52 1.82 ;
      RECT 4.36 1.66 4.52 2.16 ;
      RECT 4.36 2 4.58 2.16 ;
      RECT 4.42 2 4.64 2.16 ;
      RECT 4.465 2.65 4.725 2.81 ;
      RECT 4.465 2.65 4.725 3.36 ;
      RECT 4.48 2 4.675 2.16 ;
      RECT 4.495 0 4.755 0.56 ;
      RECT 4.495 0.4 4.755 0.56 ;
      RECT 4.515 2 4.7 2.16 ;
      RECT 4.54 2 4.705 2.16 ;
      RECT 4.545 2 4.76 2.16 ;
      RECT 4.6 2 4.82 2.16 ;
      RECT 4.66 2 4.88 2.16 ;
      RECT 4.72 2 4.94 2.16 ;
      RECT 4.78 2 5 2.16 ;
      RECT 4.84 2 5.06 2.16 ;
      RECT 4.9 2 5.12 2.16 ;
      RECT 4.935 2.615 5.145 2.905 ;
      RECT 4.96 0.4 5.12 0.9 ;
      RECT 4.96 0.74 5.12 1.45 ;
      RECT 4.96 1.29 5.12 1.82 ;
      RECT 4.96 1.66 5.12 2.16 ;
      RECT 4.96 2 5.12 2.5 ;
      RECT 4.96 2.34 5.12 2.84 ;
      RECT 5.005 0.4 5.265 0.56 ;
      RECT 5.005 2.65 5.265 2.81 ;
      RECT 5.375 1.975 5.665 2.185 ;
      RECT 5.44 2 5.605 2.16 ;
      RECT 5.445 2 5.66 2.16 ;
      RECT 5.5 2 5.72 2.16 ;
      RECT 5.56 2 5.78 2.16 ;
      RECT 5.62 2 5.84 2.16 ;
      RECT 5.665 2.65 5.925 2.81 ;
      RECT 5.665 2.65 5.925 3.36 ;
      RECT 5.68 0 5.94 0.56 ;
      RECT 5.68 0.4 5.94 0.56 ;
      RECT 5.68 2 5.875 2.16 ;
      RECT 5.715 2 5.89 2.16 ;
      RECT 5.73 2 5.9 2.16 ;
      RECT 5.74 2 5.96 2.16 ;
      RECT 5.8 2 6.02 2.16 ;
      RECT 5.86 1.29 6.02 1.82 ;
      RECT 5.86 1.66 6.02 2.16 ;
      RECT 5.935 1.29 6.195 1.45 ;
    LAYER Metal2 ;
      RECT 1.78 2.615 1.98 2.905 ;
      RECT 1.78 2.66 2.26 2.86 ;
      RECT 2.06 1.225 2.26 1.515 ;
      RECT 2.06 1.27 2.37 1.47 ;
      RECT 2.06 2.66 2.37 2.86 ;
      RECT 2.17 0.675 2.37 0.965 ;
      RECT 2.17 0.72 2.74 0.92 ;
      RECT 2.17 1.27 2.74 1.47 ;
      RECT 2.17 2.66 2.74 2.86 ;
      RECT 2.54 0.72 2.76 0.92 ;
      RECT 2.54 1.27 2.76 1.47 ;
      RECT 2.54 1.935 2.74 2.225 ;
      RECT 2.54 1.98 2.76 2.18 ;
      RECT 2.54 2.66 2.76 2.86 ;
      RECT 2.56 0.72 3.15 0.92 ;
      RECT 2.56 1.27 3.15 1.47 ;
      RECT 2.56 1.98 3.15 2.18 ;
      RECT 2.56 2.66 3.15 2.86 ;
      RECT 2.95 0.72 3.22 0.92 ;
      RECT 2.95 1.225 3.15 1.515 ;
      RECT 2.95 1.98 3.22 2.18 ;
      RECT 2.95 2.66 3.22 2.86 ;
      RECT 3.02 0.72 3.54 0.92 ;
      RECT 3.02 1.98 3.54 2.18 ;
      RECT 3.02 2.615 3.22 2.905 ;
      RECT 3.02 2.66 3.54 2.86 ;
      RECT 3.34 0.72 3.7 0.92 ;
      RECT 3.34 1.98 3.7 2.18 ;
      RECT 3.34 2.66 3.7 2.86 ;
      RECT 3.5 0.72 3.795 0.92 ;
      RECT 3.5 1.98 3.795 2.18 ;
      RECT 3.5 2.66 3.795 2.86 ;
      RECT 3.595 0.72 4.05 0.92 ;
      RECT 3.595 1.98 4.05 2.18 ;
      RECT 3.595 2.66 4.05 2.86 ;
      RECT 3.85 0.72 4.18 0.92 ;
      RECT 3.85 1.98 4.18 2.18 ;
      RECT 3.85 2.66 4.18 2.86 ;
      RECT 3.98 0.675 4.18 0.965 ;
      RECT 3.98 1.98 4.44 2.18 ;
      RECT 3.98 2.66 4.44 2.86 ;
      RECT 4.24 1.98 4.66 2.18 ;
      RECT 4.24 2.66 4.66 2.86 ;
      RECT 4.46 1.98 4.695 2.18 ;
      RECT 4.46 2.66 4.695 2.86 ;
      RECT 4.495 1.98 4.725 2.18 ;
      RECT 4.495 2.66 4.725 2.86 ;
      RECT 4.525 1.98 5.14 2.18 ;
      RECT 4.525 2.66 5.14 2.86 ;
      RECT 4.94 1.98 5.235 2.18 ;
      RECT 4.94 2.615 5.14 2.905 ;
      RECT 5.035 1.98 5.62 2.18 ;
      RECT 5.42 1.935 5.62 2.225 ;
  END
END exvalo_xor2_1

END LIBRARY
