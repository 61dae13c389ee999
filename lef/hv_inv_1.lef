# hv_inv_1.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.18 1.005 1.76 ;
        RECT 0.88 2.44 1.005 2.6 ;
        RECT 0.88 2.86 1.005 3.02 ;
        RECT 1.005 0.89 1.04 1.6 ;
        RECT 1.005 1.6 1.165 3.26 ;
        RECT 1.04 0.89 1.165 1.34 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.6 0.56 2.02 ;
        RECT 0.4 2.02 0.8 2.18 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.175 2.44 0.335 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.175 0.22 0.335 1.34 ;
    END
  END VSS
END hv_inv_1

END LIBRARY
