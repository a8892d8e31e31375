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
        RECT 0.58 1.16 0.62 1.45 ;
        RECT 0.615 1.16 0.825 1.45 ;
        RECT 0.7 1.29 0.96 1.45 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 1.29 4.215 1.45 ;
        RECT 3.955 1.445 4.215 1.545 ;
        RECT 3.975 1.16 4.185 1.45 ;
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
        RECT 4.935 0.74 5.095 1.45 ;
        RECT 4.935 1.29 5.095 1.82 ;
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
      RECT 0.22 0.74 0.38 1.45 ;
      RECT 0.22 0.74 0.44 0.9 ;
      RECT 0.22 1.29 0.38 1.82 ;
      RECT 0.22 1.66 0.38 2.16 ;
      RECT 0.22 1.66 0.44 1.82 ;
      RECT 0.22 2 0.38 2.5 ;
      RECT 0.22 2.34 0.38 2.84 ;
      RECT 0.22 2.68 0.44 2.84 ;
      RECT 0.28 0.4 0.44 0.9 ;
      RECT 0.28 1.66 0.5 1.82 ;
      RECT 0.31 0.4 0.57 0.56 ;
      RECT 0.31 2.65 0.57 2.81 ;
      RECT 0.34 1.66 0.52 1.82 ;
      RECT 0.36 1.66 0.56 1.82 ;
      RECT 0.4 1.66 0.62 1.82 ;
      RECT 0.46 1.66 0.68 1.82 ;
      RECT 0.52 1.66 0.74 1.82 ;
      RECT 0.58 1.66 0.8 1.82 ;
      RECT 0.64 1.66 0.86 1.82 ;
      RECT 0.7 1.66 0.91 1.82 ;
      RECT 0.75 1.66 0.92 1.82 ;
      RECT 0.76 1.66 0.98 1.82 ;
      RECT 0.82 1.66 1.04 1.82 ;
      RECT 0.88 1.66 1.1 1.82 ;
      RECT 0.94 1.66 1.16 1.82 ;
      RECT 0.985 0 1.245 0.56 ;
      RECT 0.985 0.4 1.245 0.56 ;
      RECT 1 1.66 1.195 1.82 ;
      RECT 1.035 1.66 1.22 1.82 ;
      RECT 1.06 1.66 1.28 1.82 ;
      RECT 1.12 1.66 1.34 1.82 ;
      RECT 1.18 1.66 1.4 1.82 ;
      RECT 1.24 1.66 1.46 1.82 ;
      RECT 1.29 2.65 1.55 2.81 ;
      RECT 1.29 2.65 1.55 3.36 ;
      RECT 1.3 1.66 1.5 1.82 ;
      RECT 1.34 1.66 1.52 1.82 ;
      RECT 1.36 1.66 1.58 1.82 ;
      RECT 1.42 1.66 1.64 1.82 ;
      RECT 1.48 1.66 1.7 1.82 ;
      RECT 1.495 0.4 1.755 0.56 ;
      RECT 1.535 1.265 1.825 1.475 ;
      RECT 1.54 1.66 1.705 1.82 ;
      RECT 1.545 0.4 1.705 0.9 ;
      RECT 1.545 0.74 1.76 0.9 ;
      RECT 1.545 1.66 1.76 1.82 ;
      RECT 1.6 0.74 1.82 0.9 ;
      RECT 1.6 1.29 1.76 1.82 ;
      RECT 1.66 0.74 1.88 0.9 ;
      RECT 1.72 0.74 1.94 0.9 ;
      RECT 1.78 0.74 2 0.9 ;
      RECT 1.84 0.74 2.06 0.9 ;
      RECT 1.9 0.74 2.095 0.9 ;
      RECT 1.91 0.675 2.12 0.965 ;
      RECT 2.26 1.975 2.55 2.185 ;
      RECT 2.275 0.4 2.535 0.56 ;
      RECT 2.275 2.65 2.535 2.81 ;
      RECT 2.325 0.4 2.485 0.9 ;
      RECT 2.325 0.74 2.485 1.45 ;
      RECT 2.325 1.29 2.485 1.82 ;
      RECT 2.325 1.66 2.485 2.16 ;
      RECT 2.325 2 2.485 2.5 ;
      RECT 2.325 2.34 2.485 2.84 ;
      RECT 2.665 1.29 2.925 1.45 ;
      RECT 2.69 1.225 2.9 1.515 ;
      RECT 2.69 1.51 2.9 1.625 ;
      RECT 2.86 2.34 3.02 2.84 ;
      RECT 2.86 2.34 3.08 2.5 ;
      RECT 2.86 2.68 3.08 2.84 ;
      RECT 2.92 2.34 3.14 2.5 ;
      RECT 2.92 2.68 3.08 3.19 ;
      RECT 2.92 3.03 3.14 3.19 ;
      RECT 2.98 2.34 3.2 2.5 ;
      RECT 2.98 3.03 3.2 3.19 ;
      RECT 3.04 2 3.2 2.5 ;
      RECT 3.04 2 3.26 2.16 ;
      RECT 3.04 3.03 3.26 3.19 ;
      RECT 3.055 0.4 3.315 0.56 ;
      RECT 3.1 2 3.265 2.16 ;
      RECT 3.1 3.03 3.265 3.19 ;
      RECT 3.105 0.4 3.265 0.9 ;
      RECT 3.105 0.74 3.265 1.45 ;
      RECT 3.105 1.29 3.265 1.82 ;
      RECT 3.105 1.66 3.265 2.16 ;
      RECT 3.105 3.03 3.32 3.19 ;
      RECT 3.16 3.03 3.38 3.19 ;
      RECT 3.22 3.03 3.44 3.19 ;
      RECT 3.28 3.03 3.5 3.19 ;
      RECT 3.31 2.65 3.57 2.81 ;
      RECT 3.34 3.03 3.52 3.19 ;
      RECT 3.36 3.03 3.56 3.19 ;
      RECT 3.4 3.03 3.62 3.19 ;
      RECT 3.455 1.265 3.745 1.475 ;
      RECT 3.46 2.68 3.68 2.84 ;
      RECT 3.46 3.03 3.68 3.19 ;
      RECT 3.52 1.29 3.74 1.45 ;
      RECT 3.52 2.34 3.68 2.84 ;
      RECT 3.52 2.34 3.74 2.5 ;
      RECT 3.52 3.03 3.74 3.19 ;
      RECT 3.565 0.4 3.825 0.56 ;
      RECT 3.58 0.4 3.74 0.9 ;
      RECT 3.58 0.74 3.74 1.45 ;
      RECT 3.58 1.29 3.74 1.82 ;
      RECT 3.58 1.66 3.74 2.16 ;
      RECT 3.58 2 3.74 2.5 ;
      RECT 3.58 3.03 3.775 3.19 ;
      RECT 3.615 3.03 3.8 3.19 ;
      RECT 3.64 3.03 3.86 3.19 ;
      RECT 3.7 3.03 3.92 3.19 ;
      RECT 3.76 3.03 3.98 3.19 ;
      RECT 3.82 3.03 4.04 3.19 ;
      RECT 3.88 3.03 4.1 3.19 ;
      RECT 3.935 1.975 4.225 2.185 ;
      RECT 3.94 3.03 4.16 3.19 ;
      RECT 4 2 4.165 2.16 ;
      RECT 4 3.03 4.165 3.19 ;
      RECT 4.005 2 4.22 2.16 ;
      RECT 4.005 3.03 4.22 3.19 ;
      RECT 4.06 2 4.28 2.16 ;
      RECT 4.06 3.03 4.28 3.19 ;
      RECT 4.12 2 4.34 2.16 ;
      RECT 4.12 3.03 4.34 3.19 ;
      RECT 4.18 2 4.4 2.16 ;
      RECT 4.225 2.65 4.485 2.81 ;
      RECT 4.225 2.65 4.485 3.36 ;
      RECT 4.24 0 4.5 0.56 ;
      RECT 4.24 0.4 4.5 0.56 ;
      RECT 4.24 2 4.435 2.16 ;
      RECT 4.275 2 4.45 2.16 ;
      RECT 4.29 2 4.46 2.16 ;
      RECT 4.3 2 4.52 2.16 ;
      RECT 4.36 2 4.58 2.16 ;
      RECT 4.42 1.29 4.58 1.82 ;
      RECT 4.42 1.66 4.58 2.16 ;
      RECT 4.495 1.29 4.755 1.45 ;
    LAYER Metal2 ;
      RECT 1.58 1.225 1.78 1.515 ;
      RECT 1.58 1.27 2.115 1.47 ;
      RECT 1.915 0.675 2.115 0.965 ;
      RECT 1.915 0.72 2.26 0.92 ;
      RECT 1.915 1.27 2.26 1.47 ;
      RECT 2.06 0.72 2.505 0.92 ;
      RECT 2.06 1.27 2.505 1.47 ;
      RECT 2.305 0.72 2.74 0.92 ;
      RECT 2.305 1.27 2.74 1.47 ;
      RECT 2.305 1.935 2.505 2.225 ;
      RECT 2.305 1.98 2.74 2.18 ;
      RECT 2.54 0.72 2.895 0.92 ;
      RECT 2.54 1.27 2.895 1.47 ;
      RECT 2.54 1.98 2.895 2.18 ;
      RECT 2.695 0.72 3.22 0.92 ;
      RECT 2.695 1.225 2.895 1.515 ;
      RECT 2.695 1.98 3.22 2.18 ;
      RECT 3.02 0.72 3.285 0.92 ;
      RECT 3.02 1.98 3.285 2.18 ;
      RECT 3.085 0.72 3.54 0.92 ;
      RECT 3.085 1.98 3.54 2.18 ;
      RECT 3.34 0.72 3.54 1.47 ;
      RECT 3.34 1.27 3.7 1.47 ;
      RECT 3.34 1.98 3.7 2.18 ;
      RECT 3.5 1.225 3.7 1.515 ;
      RECT 3.5 1.98 3.795 2.18 ;
      RECT 3.595 1.98 4.18 2.18 ;
      RECT 3.98 1.935 4.18 2.225 ;
  END
END exvalo_and2_1

END LIBRARY
