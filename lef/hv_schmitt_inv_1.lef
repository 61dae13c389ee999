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
        RECT 1.775 1.155 2.065 1.365 ;
        RECT 1.815 1.955 2.025 2.02 ;
        RECT 1.815 2.02 2.035 2.245 ;
        RECT 1.875 0.89 2.035 1.155 ;
        RECT 1.875 2.245 2.035 3.26 ;
        RECT 2.035 2.02 2.8 2.18 ;
        RECT 2.75 1.6 3.01 1.76 ;
        RECT 2.8 1.76 2.96 2.18 ;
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
        RECT 2.8 2.44 3.215 2.6 ;
        RECT 2.8 2.6 2.96 3.56 ;
        RECT 3.215 0.79 3.375 2.6 ;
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
        RECT 2.735 0.735 3.025 0.945 ;
        RECT 2.8 0.22 2.96 0.735 ;
        RECT 3.215 2.835 3.505 3.045 ;
        RECT 3.215 3.045 3.375 3.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.995 1.105 2.205 ;
      RECT 1.045 0.89 1.205 1.6 ;
      RECT 1.045 1.6 2.32 1.76 ;
      RECT 1.045 2.205 1.205 3.26 ;
      RECT 1.105 2.02 1.205 2.205 ;
      RECT 2.255 2.835 2.545 3.045 ;
      RECT 2.32 1.18 2.545 1.34 ;
      RECT 2.32 1.34 2.48 1.76 ;
      RECT 2.385 0.79 2.545 1.18 ;
      RECT 2.385 3.045 2.545 3.3 ;
    LAYER Metal2 ;
      RECT 0.86 1.95 1.06 3.09 ;
      RECT 1.06 2.79 2.5 3.09 ;
      RECT 1.82 1.11 2.02 2.25 ;
      RECT 2.78 0.69 3.46 0.99 ;
      RECT 3.26 0.99 3.46 3.09 ;
    LAYER Via1 ;
      RECT 0.865 2.005 1.055 2.195 ;
      RECT 1.825 1.165 2.015 1.355 ;
      RECT 1.825 2.005 2.015 2.195 ;
      RECT 2.305 2.845 2.495 3.035 ;
      RECT 2.785 0.745 2.975 0.935 ;
      RECT 3.265 2.845 3.455 3.035 ;
  END
END hv_schmitt_inv_1

END LIBRARY
