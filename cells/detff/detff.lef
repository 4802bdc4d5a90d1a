VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detff
  CLASS CORE ;
  FOREIGN detff ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.380 ;
  SYMMETRY X Y ;
  SITE slf_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.650 0.765 5.820 1.970 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.020 0.310 1.190 2.070 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.275 0.310 3.445 2.065 ;
        RECT 1.790 1.770 3.360 1.940 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 7.360 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 3.595 1.970 3.765 2.140 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.595 0.240 3.765 0.410 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.360 0.085 ;
      RECT 3.765 0.085 3.935 0.705 ;
      RECT 6.520 0.085 6.690 0.640 ;
      RECT 0.175 0.310 0.345 0.640 ;
      RECT 1.450 0.310 1.620 2.070 ;
      RECT 4.250 0.310 4.420 2.070 ;
      RECT 4.930 0.310 5.100 2.070 ;
      RECT 6.030 0.310 6.200 2.070 ;
      RECT 7.005 0.310 7.175 0.440 ;
      RECT 0.575 0.410 0.745 0.845 ;
      RECT 1.790 0.410 1.960 1.330 ;
      RECT 5.270 0.410 5.440 1.570 ;
      RECT 7.005 0.440 7.260 0.610 ;
      RECT 7.005 0.610 7.175 0.640 ;
      RECT 0.220 0.845 0.745 1.015 ;
      RECT 3.910 0.895 4.080 1.230 ;
      RECT 6.370 0.895 6.540 1.225 ;
      RECT 2.830 1.000 3.000 1.585 ;
      RECT 4.590 1.110 4.760 1.970 ;
      RECT 0.680 1.240 0.850 1.570 ;
      RECT 6.720 1.320 7.140 1.490 ;
      RECT 3.765 1.675 3.935 2.295 ;
      RECT 0.175 1.740 0.345 2.070 ;
      RECT 6.520 1.740 6.690 2.295 ;
      RECT 7.005 1.740 7.175 1.770 ;
      RECT 7.005 1.770 7.260 1.940 ;
      RECT 7.005 1.940 7.175 2.070 ;
      RECT 0.000 2.295 7.360 2.465 ;
    LAYER met1 ;
      RECT 0.145 0.380 0.375 0.750 ;
      RECT 0.515 0.380 0.805 0.425 ;
      RECT 1.730 0.380 2.020 0.425 ;
      RECT 5.210 0.380 5.500 0.425 ;
      RECT 7.060 0.380 7.290 0.425 ;
      RECT 0.515 0.425 7.290 0.565 ;
      RECT 0.515 0.565 0.805 0.610 ;
      RECT 1.730 0.565 2.020 0.610 ;
      RECT 5.210 0.565 5.500 0.610 ;
      RECT 7.060 0.565 7.290 2.000 ;
      RECT 0.145 0.750 6.525 0.865 ;
      RECT 0.145 0.865 6.600 0.890 ;
      RECT 0.145 0.890 0.375 2.000 ;
      RECT 6.310 0.890 6.600 1.095 ;
      RECT 1.390 1.030 1.680 1.075 ;
      RECT 3.850 1.030 4.140 1.075 ;
      RECT 1.390 1.075 4.140 1.215 ;
      RECT 1.390 1.215 1.680 1.260 ;
      RECT 3.850 1.215 4.140 1.260 ;
      RECT 6.690 1.260 6.920 1.550 ;
      RECT 0.620 1.355 0.910 1.400 ;
      RECT 2.800 1.355 3.030 1.430 ;
      RECT 4.900 1.355 5.130 1.430 ;
      RECT 0.620 1.400 2.660 1.540 ;
      RECT 2.800 1.430 5.130 1.570 ;
      RECT 0.620 1.540 0.910 1.585 ;
      RECT 2.520 1.540 2.660 1.815 ;
      RECT 6.735 1.550 6.875 1.815 ;
      RECT 2.800 1.570 3.030 1.645 ;
      RECT 4.900 1.570 5.130 1.645 ;
      RECT 4.530 1.770 4.820 1.815 ;
      RECT 5.590 1.770 5.880 1.815 ;
      RECT 2.520 1.815 6.875 1.955 ;
      RECT 4.530 1.955 4.820 2.000 ;
      RECT 5.590 1.955 5.880 2.000 ;
  END
END detff

END LIBRARY
