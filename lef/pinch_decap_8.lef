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
      LAYER Metal2 ;
        RECT 2.735 3.780 3.025 3.925 ;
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
        RECT 1.520 3.280 1.680 3.560 ;
        RECT 0.190 3.230 0.450 3.280 ;
        RECT 1.470 3.230 1.730 3.280 ;
        RECT 3.390 3.230 3.650 3.280 ;
        RECT 0.190 3.070 1.730 3.230 ;
        RECT 0.190 3.020 0.450 3.070 ;
        RECT 1.470 3.020 1.730 3.070 ;
        RECT 2.160 3.070 3.650 3.230 ;
        RECT 2.160 2.785 2.320 3.070 ;
        RECT 3.390 3.020 3.650 3.070 ;
        RECT 1.775 2.770 2.320 2.785 ;
        RECT 0.830 2.720 1.090 2.770 ;
        RECT 1.775 2.720 2.370 2.770 ;
        RECT 0.830 2.560 2.370 2.720 ;
        RECT 0.830 2.510 1.090 2.560 ;
        RECT 1.775 2.510 2.370 2.560 ;
        RECT 1.775 2.495 2.065 2.510 ;
        RECT 2.735 2.495 3.025 2.785 ;
        RECT 0.510 1.920 0.770 1.970 ;
        RECT 1.135 1.920 1.425 1.985 ;
        RECT 1.790 1.920 2.050 1.970 ;
        RECT 2.430 1.920 2.690 1.970 ;
        RECT 3.070 1.920 3.330 1.970 ;
        RECT 0.510 1.760 3.330 1.920 ;
        RECT 0.510 1.710 0.770 1.760 ;
        RECT 1.135 1.695 1.425 1.760 ;
        RECT 1.790 1.710 2.050 1.760 ;
        RECT 2.430 1.710 2.690 1.760 ;
        RECT 3.070 1.710 3.330 1.760 ;
        RECT 0.510 1.440 0.770 1.490 ;
        RECT 1.150 1.440 1.410 1.490 ;
        RECT 1.775 1.440 2.065 1.505 ;
        RECT 2.430 1.440 2.690 1.490 ;
        RECT 3.070 1.440 3.330 1.490 ;
        RECT 0.510 1.280 3.330 1.440 ;
        RECT 0.510 1.230 0.770 1.280 ;
        RECT 1.150 1.230 1.410 1.280 ;
        RECT 1.775 1.215 2.065 1.280 ;
        RECT 2.430 1.230 2.690 1.280 ;
        RECT 3.070 1.230 3.330 1.280 ;
        RECT 0.175 0.485 0.465 0.775 ;
        RECT 0.830 0.500 1.090 0.760 ;
        RECT 0.880 0.220 1.040 0.500 ;
        RECT 1.455 0.485 1.745 0.775 ;
        RECT 2.110 0.500 2.370 0.760 ;
        RECT 2.160 0.220 2.320 0.500 ;
        RECT 2.735 0.485 3.025 0.775 ;
        RECT 3.390 0.500 3.650 0.760 ;
        RECT 3.440 0.220 3.600 0.500 ;
      LAYER Metal2 ;
        RECT 2.735 3.635 3.025 3.780 ;
        RECT 2.780 2.785 2.980 3.635 ;
        RECT 1.775 2.495 2.065 2.785 ;
        RECT 2.735 2.495 3.025 2.785 ;
        RECT 1.135 1.695 1.425 1.985 ;
        RECT 1.180 0.775 1.380 1.695 ;
        RECT 1.820 1.505 2.020 2.495 ;
        RECT 1.775 1.215 2.065 1.505 ;
        RECT 0.175 0.730 0.465 0.775 ;
        RECT 1.180 0.730 1.745 0.775 ;
        RECT 2.735 0.730 3.025 0.775 ;
        RECT 0.175 0.530 3.025 0.730 ;
        RECT 0.175 0.485 0.465 0.530 ;
        RECT 1.455 0.485 1.745 0.530 ;
        RECT 2.735 0.485 3.025 0.530 ;
  END
END pinch_decap_8
END LIBRARY

