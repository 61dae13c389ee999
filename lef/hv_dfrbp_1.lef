# hv_dfrbp_1.lef  written by cellgen/build.py, copied to lef/ by make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_dfrbp_1 0 0 ;
  SIZE 21.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.56 1.18 20.685 1.34 ;
        RECT 20.56 2.02 20.685 2.18 ;
        RECT 20.56 2.44 20.685 2.6 ;
        RECT 20.56 2.86 20.685 3.02 ;
        RECT 20.685 0.89 20.845 3.26 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.12 1.18 19.245 1.34 ;
        RECT 19.12 2.02 19.245 2.18 ;
        RECT 19.12 2.44 19.245 2.6 ;
        RECT 19.12 2.86 19.245 3.02 ;
        RECT 19.245 0.89 19.405 3.26 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.18 1.84 1.34 ;
        RECT 1.36 1.6 1.775 1.76 ;
        RECT 1.775 1.575 2.065 1.785 ;
        RECT 1.84 1.18 2 1.575 ;
        RECT 7.055 1.575 7.345 1.785 ;
        RECT 7.12 1.18 7.28 1.575 ;
        RECT 7.28 1.18 7.76 1.34 ;
        RECT 7.345 1.6 7.76 1.76 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.48 1.18 10.64 1.6 ;
        RECT 10.48 1.6 11.12 1.76 ;
        RECT 10.64 1.18 11.12 1.34 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.76 2.255 0.92 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 2.32 0.945 2.48 1.18 ;
        RECT 2.32 1.18 2.7 1.34 ;
        RECT 2.32 1.6 2.75 1.76 ;
        RECT 2.54 1.34 2.7 1.6 ;
        RECT 9.73 1.6 10.16 1.76 ;
        RECT 9.78 1.18 10.16 1.34 ;
        RECT 9.78 1.34 9.94 1.6 ;
        RECT 9.935 0.735 10.225 0.945 ;
        RECT 10 0.945 10.16 1.18 ;
        RECT 10.225 0.76 10.64 0.92 ;
        RECT 13.09 1.6 13.52 1.76 ;
        RECT 13.14 1.18 13.52 1.34 ;
        RECT 13.14 1.34 13.3 1.6 ;
        RECT 13.295 0.735 13.585 0.945 ;
        RECT 13.36 0.945 13.52 1.18 ;
        RECT 13.585 0.76 14 0.92 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.12 4 ;
        RECT 1.295 2.44 1.455 3.56 ;
        RECT 2.955 2.44 3.115 3.56 ;
        RECT 3.765 2.44 3.925 3.56 ;
        RECT 5.425 2.44 5.585 3.56 ;
        RECT 6.005 2.44 6.165 3.56 ;
        RECT 7.665 2.44 7.825 3.56 ;
        RECT 9.365 2.44 9.525 3.56 ;
        RECT 11.025 2.44 11.185 3.56 ;
        RECT 12.725 2.44 12.885 3.56 ;
        RECT 14.385 2.44 14.545 3.56 ;
        RECT 16.245 2.44 16.405 3.56 ;
        RECT 17.905 2.44 18.065 3.56 ;
        RECT 18.415 2.44 18.575 3.56 ;
        RECT 19.855 2.44 20.015 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 2.955 0.22 3.115 1.34 ;
        RECT 5.425 0.22 5.585 1.34 ;
        RECT 6.005 0.22 6.165 1.34 ;
        RECT 9.365 0.22 9.525 1.34 ;
        RECT 12.725 0.22 12.885 1.34 ;
        RECT 17.905 0.22 18.065 1.34 ;
        RECT 18.415 0.22 18.575 1.34 ;
        RECT 19.855 0.22 20.015 1.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 1.18 0.465 2.44 ;
      RECT 0.4 2.44 0.88 2.6 ;
      RECT 0.4 2.86 0.465 3.02 ;
      RECT 0.465 0.89 0.625 1.34 ;
      RECT 0.465 1.34 0.56 2.44 ;
      RECT 0.465 2.6 0.625 3.26 ;
      RECT 0.625 2.86 1.04 3.02 ;
      RECT 0.815 1.575 1.105 1.785 ;
      RECT 0.88 0.76 1.52 0.92 ;
      RECT 0.88 0.92 1.04 1.575 ;
      RECT 0.88 2.02 2.735 2.18 ;
      RECT 0.88 2.18 1.04 2.6 ;
      RECT 2.125 2.18 2.285 3.26 ;
      RECT 2.735 1.995 3.025 2.205 ;
      RECT 3.76 1.18 3.925 1.34 ;
      RECT 3.76 1.34 3.92 2.02 ;
      RECT 3.76 2.02 4.24 2.18 ;
      RECT 3.765 0.89 3.925 1.18 ;
      RECT 4.13 1.6 4.4 1.76 ;
      RECT 4.24 0.76 4.72 0.92 ;
      RECT 4.24 0.92 4.4 1.6 ;
      RECT 4.24 2.02 4.4 2.44 ;
      RECT 4.24 2.44 4.655 2.6 ;
      RECT 4.595 2.6 4.945 2.625 ;
      RECT 4.595 2.625 4.755 3.26 ;
      RECT 4.655 1.155 4.945 1.365 ;
      RECT 4.655 1.995 4.945 2.02 ;
      RECT 4.655 2.02 4.945 2.205 ;
      RECT 4.655 2.415 4.945 2.6 ;
      RECT 4.72 0.76 4.88 1.155 ;
      RECT 4.72 1.6 5.36 1.76 ;
      RECT 4.755 2.86 4.88 3.02 ;
      RECT 4.945 2.02 5.36 2.18 ;
      RECT 5.2 1.76 5.36 2.02 ;
      RECT 6.16 2.02 8.08 2.18 ;
      RECT 6.37 1.6 6.8 1.76 ;
      RECT 6.42 1.18 6.575 1.365 ;
      RECT 6.42 1.365 6.58 1.6 ;
      RECT 6.575 1.155 6.865 1.365 ;
      RECT 6.64 0.76 6.8 1.155 ;
      RECT 6.8 0.76 7.28 0.92 ;
      RECT 6.835 2.18 6.995 3.26 ;
      RECT 7.6 0.76 8.24 0.92 ;
      RECT 8.015 1.575 8.305 1.785 ;
      RECT 8.08 0.92 8.24 1.575 ;
      RECT 8.08 2.02 8.24 2.44 ;
      RECT 8.08 2.44 8.495 2.6 ;
      RECT 8.08 2.86 8.72 3.02 ;
      RECT 8.495 0.89 8.655 1.34 ;
      RECT 8.495 2.415 8.655 2.86 ;
      RECT 8.495 3.02 8.655 3.26 ;
      RECT 8.56 1.34 8.655 2.415 ;
      RECT 8.655 1.18 8.72 2.415 ;
      RECT 8.655 2.415 8.785 2.625 ;
      RECT 9.455 1.995 9.745 2.18 ;
      RECT 9.455 2.18 9.745 2.205 ;
      RECT 9.745 2.02 11.44 2.18 ;
      RECT 10.195 2.18 10.355 3.26 ;
      RECT 10.96 0.76 11.6 0.92 ;
      RECT 11.375 1.575 11.665 1.785 ;
      RECT 11.44 0.92 11.6 1.575 ;
      RECT 11.44 2.02 11.6 2.44 ;
      RECT 11.44 2.44 12.08 2.6 ;
      RECT 11.44 2.86 11.855 3.02 ;
      RECT 11.855 0.89 12.015 1.18 ;
      RECT 11.855 1.18 12.08 1.34 ;
      RECT 11.855 2.6 12.015 3.26 ;
      RECT 11.92 1.34 12.08 2.44 ;
      RECT 12.015 2.86 12.08 3.02 ;
      RECT 12.88 2.02 14.8 2.18 ;
      RECT 13.555 2.18 13.715 3.26 ;
      RECT 13.775 1.575 14.065 1.785 ;
      RECT 13.84 1.18 14 1.575 ;
      RECT 14 1.18 14.48 1.34 ;
      RECT 14.065 1.6 14.48 1.76 ;
      RECT 14.255 1.995 14.545 2.02 ;
      RECT 14.255 2.18 14.545 2.205 ;
      RECT 14.32 0.76 14.8 0.92 ;
      RECT 14.735 1.155 15.025 1.365 ;
      RECT 14.75 1.6 15.01 1.76 ;
      RECT 14.8 0.76 14.96 1.155 ;
      RECT 14.8 1.365 14.96 1.6 ;
      RECT 14.8 2.02 14.96 2.44 ;
      RECT 14.8 2.44 15.44 2.6 ;
      RECT 14.8 2.86 15.215 3.02 ;
      RECT 15.215 0.89 15.375 1.18 ;
      RECT 15.215 1.18 15.44 1.34 ;
      RECT 15.215 2.6 15.375 3.26 ;
      RECT 15.28 1.34 15.44 2.44 ;
      RECT 15.375 2.86 15.44 3.02 ;
      RECT 16.24 1.18 16.405 1.34 ;
      RECT 16.24 1.34 16.4 2.02 ;
      RECT 16.24 2.02 16.72 2.18 ;
      RECT 16.245 0.89 16.405 1.18 ;
      RECT 16.61 1.6 16.655 1.76 ;
      RECT 16.655 1.575 16.945 1.785 ;
      RECT 16.72 0.76 17.2 0.92 ;
      RECT 16.72 0.92 16.88 1.575 ;
      RECT 16.72 2.02 16.88 2.44 ;
      RECT 16.72 2.44 17.135 2.6 ;
      RECT 17.075 2.6 17.425 2.625 ;
      RECT 17.075 2.625 17.235 3.26 ;
      RECT 17.135 2.415 17.425 2.6 ;
      RECT 17.2 0.76 17.36 1.34 ;
      RECT 17.2 1.6 17.615 1.76 ;
      RECT 17.2 2.02 17.68 2.18 ;
      RECT 17.235 2.86 17.36 3.02 ;
      RECT 17.615 1.575 17.905 1.785 ;
      RECT 17.68 1.785 17.84 2.18 ;
      RECT 18.575 1.995 18.865 2.205 ;
      RECT 18.64 1.6 18.8 1.995 ;
      RECT 18.8 1.6 19.04 1.76 ;
      RECT 20.015 1.575 20.305 1.785 ;
      RECT 20.08 1.785 20.24 2.18 ;
      RECT 20.305 1.6 20.48 1.76 ;
    LAYER Metal2 ;
      RECT 0.815 1.58 1.105 1.78 ;
      RECT 0.86 1.78 1.06 2.62 ;
      RECT 1.06 2.42 4.945 2.62 ;
      RECT 1.775 1.58 7.345 1.78 ;
      RECT 2.255 0.355 13.295 0.555 ;
      RECT 2.255 0.555 2.545 0.94 ;
      RECT 2.735 2 8.06 2.2 ;
      RECT 4.655 1.16 9.5 1.36 ;
      RECT 8.015 1.58 8.305 1.78 ;
      RECT 8.06 1.78 8.26 2.84 ;
      RECT 8.06 2.84 16.7 3.04 ;
      RECT 8.495 2.42 13.82 2.62 ;
      RECT 9.455 2 9.745 2.2 ;
      RECT 9.5 1.16 9.7 2 ;
      RECT 9.935 0.555 10.225 0.94 ;
      RECT 11.375 1.58 11.665 1.78 ;
      RECT 11.42 1.78 11.62 2.42 ;
      RECT 13.295 0.355 13.585 0.94 ;
      RECT 13.775 1.58 14.065 1.78 ;
      RECT 13.82 1.78 14.02 2.62 ;
      RECT 14.255 2 14.545 2.2 ;
      RECT 14.3 0.74 17.66 0.94 ;
      RECT 14.3 0.94 14.5 2 ;
      RECT 14.735 1.16 17.18 1.36 ;
      RECT 16.655 1.58 16.945 1.78 ;
      RECT 16.7 1.78 16.9 3.04 ;
      RECT 17.135 2.42 17.425 2.62 ;
      RECT 17.18 1.16 17.38 2.42 ;
      RECT 17.38 2 18.865 2.2 ;
      RECT 17.615 1.58 17.905 1.78 ;
      RECT 17.66 0.74 17.86 1.36 ;
      RECT 17.66 1.36 17.86 1.58 ;
      RECT 17.86 1.16 20.06 1.36 ;
      RECT 20.015 1.58 20.305 1.78 ;
      RECT 20.06 1.16 20.26 1.58 ;
    LAYER Via1 ;
      RECT 0.865 1.585 1.055 1.775 ;
      RECT 1.825 1.585 2.015 1.775 ;
      RECT 2.305 0.745 2.495 0.935 ;
      RECT 2.785 2.005 2.975 2.195 ;
      RECT 4.705 1.165 4.895 1.355 ;
      RECT 4.705 2.005 4.895 2.195 ;
      RECT 4.705 2.425 4.895 2.615 ;
      RECT 6.625 1.165 6.815 1.355 ;
      RECT 7.105 1.585 7.295 1.775 ;
      RECT 8.065 1.585 8.255 1.775 ;
      RECT 8.545 2.425 8.735 2.615 ;
      RECT 9.505 2.005 9.695 2.195 ;
      RECT 9.985 0.745 10.175 0.935 ;
      RECT 11.425 1.585 11.615 1.775 ;
      RECT 13.345 0.745 13.535 0.935 ;
      RECT 13.825 1.585 14.015 1.775 ;
      RECT 14.305 2.005 14.495 2.195 ;
      RECT 14.785 1.165 14.975 1.355 ;
      RECT 16.705 1.585 16.895 1.775 ;
      RECT 17.185 2.425 17.375 2.615 ;
      RECT 17.665 1.585 17.855 1.775 ;
      RECT 18.625 2.005 18.815 2.195 ;
      RECT 20.065 1.585 20.255 1.775 ;
  END
END hv_dfrbp_1

END LIBRARY
