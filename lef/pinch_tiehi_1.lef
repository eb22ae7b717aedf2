VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pinch_tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN pinch_tiehi_1 ;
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
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.405000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 1.570 1.170 3.380 ;
    END
  END L_HI
  OBS
      LAYER Metal1 ;
        RECT 0.320 3.280 0.480 3.560 ;
        RECT 0.270 3.020 0.530 3.280 ;
        RECT 0.590 1.340 0.850 1.390 ;
        RECT 0.590 1.130 1.120 1.340 ;
        RECT 0.910 0.960 1.120 1.130 ;
        RECT 0.270 0.500 0.530 0.760 ;
        RECT 0.910 0.700 1.170 0.960 ;
        RECT 0.320 0.220 0.480 0.500 ;
  END
END pinch_tiehi_1
END LIBRARY

