VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pinch_decap_4
  CLASS CORE SPACER ;
  FOREIGN pinch_decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.140 1.680 0.400 3.150 ;
        RECT 1.520 2.240 1.780 3.560 ;
        RECT 1.180 1.710 1.780 1.970 ;
        RECT 0.140 1.420 0.740 1.680 ;
        RECT 0.140 0.220 0.400 1.170 ;
        RECT 1.520 0.600 1.780 1.710 ;
  END
END pinch_decap_4
END LIBRARY

