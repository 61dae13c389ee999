VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CaseSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CaseSite

MACRO case_strip
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_strip 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.18 1.04 2.18 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.24 0.9 1.6 1.3 ;
    LAYER Metal2 ;
      RECT 1.25 2.05 1.6 2.25 ;
  END
END case_strip

MACRO case_clear
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_clear 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.18 1.04 2.18 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.9 1.6 1.3 ;
    LAYER Metal2 ;
      RECT 1.27 2.05 1.6 2.25 ;
  END
END case_clear

MACRO case_tee
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_tee 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CaseSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 2.02 1.84 2.18 ;
        RECT 1.005 2.18 1.165 3.28 ;
    END
  END Y
END case_tee

END LIBRARY
