VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pinch_decap_8
  CLASS CORE SPACER ;
  FOREIGN pinch_decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.140 1.680 0.400 3.150 ;
        RECT 1.790 2.240 2.050 3.560 ;
        RECT 1.450 1.710 2.390 1.970 ;
        RECT 0.140 1.420 0.740 1.680 ;
        RECT 0.140 0.220 0.400 1.170 ;
        RECT 1.790 0.600 2.050 1.710 ;
        RECT 3.440 1.680 3.700 3.150 ;
        RECT 3.100 1.420 3.700 1.680 ;
        RECT 3.440 0.220 3.700 1.170 ;
  END
END pinch_decap_8
END LIBRARY

