# Test case: the first LEF of weft_ckmux2_2 that make lef wrote, whose pin A0 has no Via1 landing; kept as it was then
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO weft_ckmux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN weft_ckmux2_2 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 0.5 0.86 3.16 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 1.76 2.69 1.92 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2158 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 1.23 2.91 1.39 ;
        RECT 2.91 1.23 3.17 1.92 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.97 1.3 5.13 1.9 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 2.08 0.35 3.56 ;
        RECT 5.14 2.08 5.3 3.56 ;
        RECT 3.56 2.555 3.82 3.56 ;
        RECT 1.23 2.845 1.49 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.19 0.22 0.35 1.2 ;
        RECT 1.23 0.22 1.49 0.71 ;
        RECT 3.61 0.22 3.77 0.885 ;
        RECT 5.14 0.22 5.3 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.12 0.625 4.28 2.88 ;
      RECT 4.63 0.625 4.79 2.88 ;
      RECT 2.43 0.83 2.69 1.05 ;
      RECT 1.04 0.89 2.43 1.05 ;
      RECT 1.04 1.05 1.2 2.44 ;
      RECT 4.47 1.35 4.63 1.61 ;
      RECT 1.52 1.71 1.68 2.1 ;
      RECT 1.52 2.1 4.12 2.26 ;
      RECT 1.04 2.44 2.69 2.6 ;
  END
END weft_ckmux2_2

END LIBRARY
