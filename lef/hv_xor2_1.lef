# hv_xor2_1.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_xor2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.565 0.89 3.725 1.6 ;
        RECT 3.565 1.6 4.905 1.76 ;
        RECT 4.72 2.44 4.905 2.6 ;
        RECT 4.905 0.89 5.065 3.23 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.44 1.6 3.36 1.76 ;
        RECT 2.32 0.76 2.8 0.92 ;
        RECT 2.32 0.92 2.48 1.6 ;
        RECT 2.8 0.76 2.96 1.34 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 2.44 2.53 2.6 ;
        RECT 0.88 2.86 1.36 3.02 ;
        RECT 1.36 2.6 1.52 3.02 ;
        RECT 2.32 2.6 2.48 3.02 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 1.905 2.82 2.065 3.56 ;
        RECT 3.565 2.82 3.725 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.245 0.22 0.405 1.34 ;
        RECT 1.905 0.22 2.065 1.34 ;
        RECT 4.075 0.22 4.235 1.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.245 2.02 0.405 3.23 ;
      RECT 0.405 2.02 4.7 2.18 ;
      RECT 1.075 0.89 1.235 2.02 ;
      RECT 2.735 2.44 4.075 2.6 ;
      RECT 2.735 2.6 2.895 3.23 ;
      RECT 4.075 2.44 4.235 3.23 ;
  END
END hv_xor2_1

END LIBRARY
