# hv_nor2_1.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_nor2_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.89 0.335 1.6 ;
        RECT 0.175 1.6 1.84 1.76 ;
        RECT 1.835 0.89 1.995 1.18 ;
        RECT 1.835 1.18 2 1.34 ;
        RECT 1.835 2.44 2 2.6 ;
        RECT 1.835 2.6 1.995 3.26 ;
        RECT 1.84 1.34 2 2.44 ;
        RECT 1.995 2.86 2 3.02 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.02 1.04 2.18 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 2.44 1.36 2.6 ;
        RECT 0.88 2.6 1.04 3.02 ;
        RECT 1.36 2.02 1.63 2.18 ;
        RECT 1.36 2.18 1.52 3.02 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.175 2.44 0.335 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.005 0.22 1.165 1.34 ;
    END
  END VSS
END hv_nor2_1

END LIBRARY
