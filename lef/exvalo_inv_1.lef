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
        RECT 0.905 1.275 1.06 1.485 ;
        RECT 1.055 1.275 1.345 1.485 ;
        RECT 1.07 1.3 1.33 1.46 ;
        RECT 1.12 1.3 1.28 1.46 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.715 0.385 0.925 ;
        RECT 0.16 0.74 0.32 0.9 ;
        RECT 0.16 0.74 0.545 0.9 ;
        RECT 0.335 0.4 0.595 0.9 ;
        RECT 0.335 1.97 0.595 2.81 ;
        RECT 0.385 0.74 0.545 0.9 ;
        RECT 0.385 0.74 0.545 1.46 ;
        RECT 0.385 1.3 0.545 1.46 ;
        RECT 0.385 1.3 0.545 2.13 ;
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
