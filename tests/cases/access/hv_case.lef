VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_case 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE HVSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.18 1.04 2.18 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.86 1.62 3.02 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.24 0.9 1.6 1.3 ;
    LAYER Metal2 ;
      RECT 1.25 2.05 1.6 2.25 ;
  END
END hv_case

END LIBRARY
