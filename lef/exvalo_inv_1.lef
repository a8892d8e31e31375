# exvalo_inv_1 abstract, written by exvalo layout from the cell's shapes
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exvalo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exvalo_inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE exvalo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.395 0.865 1.605 ;
        RECT 0.59 1.42 0.85 1.58 ;
        RECT 0.86 1.395 1.015 1.605 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.03 0.385 1.24 ;
        RECT 0.16 1.08 0.38 1.24 ;
        RECT 0.22 1.08 0.38 1.58 ;
        RECT 0.22 1.08 0.44 1.24 ;
        RECT 0.22 1.42 0.38 1.92 ;
        RECT 0.22 1.76 0.38 2.26 ;
        RECT 0.22 2.1 0.44 2.26 ;
        RECT 0.28 0.74 0.44 1.24 ;
        RECT 0.335 0.4 0.595 0.9 ;
        RECT 0.335 1.97 0.595 2.81 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 1.44 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0 1.105 0.9 ;
      RECT 0.845 0.4 1.105 0.9 ;
      RECT 0.845 1.97 1.105 2.81 ;
      RECT 0.845 1.97 1.105 3.36 ;
  END
END exvalo_inv_1

END LIBRARY
