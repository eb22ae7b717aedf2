VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pinch_tielo_1
  CLASS CORE TIELOW ;
  FOREIGN pinch_tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.324000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 0.400 1.170 1.630 ;
    END
  END L_LO
  OBS
      LAYER Metal1 ;
        RECT 0.320 3.280 0.480 3.560 ;
        RECT 0.270 3.020 0.530 3.280 ;
        RECT 0.910 2.820 1.170 3.080 ;
        RECT 0.960 2.390 1.120 2.820 ;
        RECT 0.590 2.180 1.120 2.390 ;
        RECT 0.590 2.130 0.850 2.180 ;
        RECT 0.270 0.500 0.530 0.760 ;
        RECT 0.320 0.220 0.480 0.500 ;
  END
END pinch_tielo_1
END LIBRARY

