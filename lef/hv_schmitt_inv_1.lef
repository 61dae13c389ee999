# hv_schmitt_inv_1.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_schmitt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_schmitt_inv_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.035 1.34 ;
        RECT 1.815 1.34 2.025 1.405 ;
        RECT 1.815 1.955 2.025 2.18 ;
        RECT 1.815 2.18 2.035 2.245 ;
        RECT 1.875 0.76 2.035 1.115 ;
        RECT 1.875 2.245 2.035 3.26 ;
        RECT 2.025 2.02 3.01 2.18 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.6 0.375 2.02 ;
        RECT 0.215 2.02 0.56 2.18 ;
        RECT 0.375 1.6 0.84 1.76 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.215 2.44 0.375 3.56 ;
        RECT 0.63 2.86 0.79 3.56 ;
        RECT 1.46 2.86 1.62 3.56 ;
        RECT 2.735 2.835 3.025 3.045 ;
        RECT 2.8 3.045 2.96 3.56 ;
        RECT 3.215 0.89 3.375 1.155 ;
        RECT 3.215 1.155 3.505 1.365 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.215 0.22 0.375 1.34 ;
        RECT 1.46 0.22 1.62 0.92 ;
        RECT 2.8 0.22 2.96 1.6 ;
        RECT 2.8 1.6 3.44 1.76 ;
        RECT 2.8 2.44 3.44 2.6 ;
        RECT 3.215 2.6 3.44 3.02 ;
        RECT 3.215 3.02 3.375 3.26 ;
        RECT 3.28 1.76 3.44 2.44 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.995 1.105 2.205 ;
      RECT 1.045 0.76 1.205 1.6 ;
      RECT 1.045 1.6 2.32 1.76 ;
      RECT 1.045 2.205 1.205 3.26 ;
      RECT 1.105 2.02 1.205 2.205 ;
      RECT 2.255 2.835 2.295 3.045 ;
      RECT 2.295 2.795 2.385 3.085 ;
      RECT 2.32 1.18 2.545 1.34 ;
      RECT 2.32 1.34 2.48 1.76 ;
      RECT 2.32 2.44 2.545 2.6 ;
      RECT 2.385 0.89 2.545 1.18 ;
      RECT 2.385 2.6 2.545 3.26 ;
    LAYER Metal2 ;
      RECT 0.86 1.11 1.06 3.09 ;
      RECT 1.06 2.79 2.5 3.09 ;
      RECT 1.82 1.11 2.02 2.25 ;
      RECT 2.78 2.79 3.46 3.09 ;
      RECT 3.26 1.11 3.46 2.79 ;
    LAYER Via1 ;
      RECT 0.865 2.005 1.055 2.195 ;
      RECT 1.825 1.165 2.015 1.355 ;
      RECT 1.825 2.005 2.015 2.195 ;
      RECT 2.305 2.845 2.495 3.035 ;
      RECT 2.785 2.845 2.975 3.035 ;
      RECT 3.265 1.165 3.455 1.355 ;
  END
END hv_schmitt_inv_1

END LIBRARY
