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
        RECT 0.615 1.16 0.825 1.45 ;
        RECT 0.615 1.29 0.875 1.45 ;
        RECT 0.615 1.445 0.825 1.56 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.4 0.345 0.69 ;
        RECT 0.225 0.4 0.485 0.9 ;
        RECT 0.225 1.97 0.485 2.81 ;
        RECT 0.275 0.74 0.435 1.45 ;
        RECT 0.275 1.29 0.435 1.82 ;
        RECT 0.275 1.66 0.435 2.16 ;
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
      RECT 0.87 0 1.13 0.9 ;
      RECT 0.87 0.4 1.13 0.9 ;
      RECT 0.87 1.97 1.13 2.81 ;
      RECT 0.87 1.97 1.13 3.36 ;
  END
END exvalo_inv_1

END LIBRARY
