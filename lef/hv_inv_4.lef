# hv_inv_4.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_4 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.89 0.335 1.6 ;
        RECT 0.175 1.6 1.36 1.76 ;
        RECT 0.175 1.76 0.335 3.26 ;
        RECT 1.36 1.18 2.25 1.34 ;
        RECT 1.36 1.34 1.52 2.44 ;
        RECT 1.36 2.44 2 2.6 ;
        RECT 1.835 0.89 1.995 1.18 ;
        RECT 1.835 2.6 1.995 3.26 ;
        RECT 1.995 2.86 2 3.02 ;
        RECT 2.25 1.18 2.41 1.6 ;
        RECT 2.25 1.6 3.655 1.76 ;
        RECT 3.28 1.76 3.44 2.02 ;
        RECT 3.28 2.02 3.655 2.18 ;
        RECT 3.495 0.89 3.655 1.6 ;
        RECT 3.495 2.18 3.655 3.26 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.54 2.02 1.105 2.18 ;
        RECT 1.84 1.6 2 2.18 ;
        RECT 2 2.02 2.96 2.18 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.005 2.44 1.165 3.56 ;
        RECT 2.665 2.44 2.825 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.005 0.22 1.165 1.34 ;
        RECT 2.665 0.22 2.825 1.34 ;
    END
  END VSS
END hv_inv_4

END LIBRARY
