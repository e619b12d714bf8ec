# Hand-written case for python -m weft.lef gaps: a named landing window 0.69 um wide around pin A, which passes
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO weft_gapcase
  # Metal2 obstruction channels: none
  # Metal2 obstruction landing A 1.86 0.9 2.55 2.9
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN weft_gapcase 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.1 1.2 2.31 2.4 ;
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
      RECT 0.4 0.355 4 0.9 ;
      RECT 0.4 0.9 1.86 2.9 ;
      RECT 2.55 0.9 4 2.9 ;
      RECT 0.4 2.9 4 3.425 ;
  END
END weft_gapcase

END LIBRARY
