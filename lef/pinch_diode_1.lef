VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pinch_diode_1
  CLASS CORE ANTENNACELL ;
  FOREIGN pinch_diode_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.409600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.720 0.610 2.260 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 0.180 0.720 0.350 1.320 ;
        RECT 0.610 0.720 0.780 1.320 ;
  END
END pinch_diode_1
END LIBRARY

