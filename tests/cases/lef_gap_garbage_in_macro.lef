# Hand-written case for python -m weft.lef gaps: a line of garbage inside the macro, which must fail as unreadable
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO weft_gapcase
  # Metal2 obstruction channels: none
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN weft_gapcase 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  kq7 ]] 0.355 zz
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 1.2 4.41 2.4 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.4 0.355 2 3.425 ;
      RECT 2.475 0.355 4 3.425 ;
  END
END weft_gapcase

END LIBRARY
