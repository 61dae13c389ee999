# hv_tiehi.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_tiehi 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.02 1.04 2.18 ;
        RECT 0.4 2.18 0.56 2.6 ;
        RECT 0.88 2.18 1.04 2.44 ;
        RECT 0.88 2.44 1.165 2.6 ;
        RECT 1.005 2.6 1.165 3.23 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.175 2.82 0.335 3.56 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.54 1.6 0.8 1.76 ;
      RECT 0.59 1.18 0.75 1.6 ;
      RECT 0.75 1.18 1.165 1.34 ;
      RECT 1.005 0.89 1.165 1.18 ;
  END
END hv_tiehi

END LIBRARY
