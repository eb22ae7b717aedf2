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
        RECT 0.880 3.280 1.040 3.560 ;
        RECT 0.830 3.020 1.090 3.280 ;
        RECT 0.495 2.770 0.785 2.785 ;
        RECT 0.190 2.720 0.785 2.770 ;
        RECT 1.470 2.720 1.730 2.770 ;
        RECT 0.190 2.560 1.730 2.720 ;
        RECT 0.190 2.510 0.785 2.560 ;
        RECT 1.470 2.510 1.730 2.560 ;
        RECT 0.495 2.495 0.785 2.510 ;
        RECT 0.510 1.920 0.770 1.970 ;
        RECT 1.135 1.920 1.425 1.985 ;
        RECT 0.510 1.760 1.425 1.920 ;
        RECT 0.510 1.710 0.770 1.760 ;
        RECT 1.135 1.695 1.425 1.760 ;
        RECT 0.495 1.440 0.785 1.505 ;
        RECT 1.150 1.440 1.410 1.490 ;
        RECT 0.495 1.280 1.410 1.440 ;
        RECT 0.495 1.215 0.785 1.280 ;
        RECT 1.150 1.230 1.410 1.280 ;
        RECT 0.175 0.485 0.465 0.775 ;
        RECT 0.830 0.500 1.090 0.760 ;
        RECT 0.880 0.220 1.040 0.500 ;
        RECT 1.455 0.485 1.745 0.775 ;
      LAYER Metal2 ;
        RECT 0.495 2.495 0.785 2.785 ;
        RECT 0.540 1.505 0.740 2.495 ;
        RECT 1.135 1.695 1.425 1.985 ;
        RECT 0.495 1.215 0.785 1.505 ;
        RECT 1.180 0.775 1.380 1.695 ;
        RECT 0.175 0.730 0.465 0.775 ;
        RECT 1.180 0.730 1.745 0.775 ;
        RECT 0.175 0.530 1.745 0.730 ;
        RECT 0.175 0.485 0.465 0.530 ;
        RECT 1.455 0.485 1.745 0.530 ;
  END
END pinch_decap_4
END LIBRARY

