# hv_buf_2.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_buf_2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.6 1.075 1.76 ;
        RECT 0.4 1.76 0.56 2.18 ;
        RECT 0.88 2.02 1.075 2.18 ;
        RECT 1.075 0.89 1.235 3.26 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 2.02 2.53 2.18 ;
        RECT 2.32 2.18 2.48 3.02 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.245 2.44 0.405 3.56 ;
        RECT 1.905 2.44 2.065 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.245 0.22 0.405 1.34 ;
        RECT 1.905 0.22 2.065 1.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.44 1.6 2.735 1.76 ;
      RECT 2.735 0.89 2.895 3.26 ;
  END
END hv_buf_2

END LIBRARY
