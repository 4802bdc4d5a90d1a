VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mux4
  CLASS CORE ;
  FOREIGN mux4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.380 ;
  SYMMETRY X Y ;
  SITE slf_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.405 0.390 0.745 0.560 ;
        RECT 0.485 1.245 0.745 1.415 ;
        RECT 0.485 1.415 0.655 2.070 ;
        RECT 0.575 0.560 0.745 1.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.345 0.310 1.515 0.925 ;
        RECT 1.265 0.925 1.515 1.095 ;
        RECT 1.265 1.095 1.435 1.715 ;
        RECT 1.265 1.715 1.515 1.885 ;
        RECT 1.345 1.885 1.515 2.070 ;
    END
  END A1
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.865 0.310 2.035 0.925 ;
        RECT 1.865 0.925 2.115 1.095 ;
        RECT 1.945 1.095 2.115 1.715 ;
        RECT 1.865 1.715 2.115 1.885 ;
        RECT 1.865 1.885 2.035 2.070 ;
    END
  END A3
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.725 0.310 2.895 2.070 ;
    END
  END A2
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.490 1.240 3.660 1.570 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.840 0.845 4.170 1.015 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.255 0.390 7.710 0.560 ;
        RECT 7.335 1.185 7.710 1.355 ;
        RECT 7.335 1.355 7.505 2.030 ;
        RECT 7.540 0.560 7.710 1.185 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 7.820 2.620 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 3.825 1.970 3.995 2.140 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.825 0.240 3.995 0.410 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.820 0.085 ;
      RECT 3.705 0.085 3.875 0.640 ;
      RECT 6.870 0.085 7.040 0.640 ;
      RECT 0.915 0.310 1.085 2.070 ;
      RECT 2.295 0.310 2.465 2.070 ;
      RECT 3.275 0.310 3.445 0.765 ;
      RECT 4.740 0.310 4.910 2.070 ;
      RECT 5.170 0.310 5.340 2.070 ;
      RECT 5.600 0.310 5.770 0.925 ;
      RECT 4.055 0.390 4.510 0.560 ;
      RECT 6.200 0.390 6.655 0.560 ;
      RECT 4.340 0.560 4.510 0.765 ;
      RECT 6.200 0.560 6.370 1.185 ;
      RECT 0.235 0.765 0.405 1.095 ;
      RECT 3.065 0.765 3.445 1.075 ;
      RECT 4.340 0.765 4.570 1.095 ;
      RECT 6.540 0.845 6.870 1.015 ;
      RECT 7.040 0.845 7.370 1.015 ;
      RECT 5.520 0.925 5.770 1.095 ;
      RECT 3.065 1.075 3.320 1.095 ;
      RECT 3.150 1.095 3.320 1.740 ;
      RECT 4.340 1.095 4.510 1.185 ;
      RECT 5.520 1.095 5.690 1.715 ;
      RECT 4.135 1.185 4.510 1.355 ;
      RECT 6.200 1.185 6.575 1.355 ;
      RECT 1.605 1.240 1.775 1.570 ;
      RECT 5.860 1.240 6.030 1.570 ;
      RECT 4.135 1.355 4.305 2.070 ;
      RECT 6.405 1.355 6.575 2.070 ;
      RECT 5.520 1.715 5.770 1.885 ;
      RECT 3.150 1.740 3.445 2.070 ;
      RECT 3.705 1.740 3.875 2.295 ;
      RECT 6.870 1.740 7.040 2.295 ;
      RECT 5.600 1.885 5.770 2.070 ;
      RECT 0.000 2.295 7.820 2.465 ;
    LAYER met1 ;
      RECT 2.235 0.380 2.525 0.425 ;
      RECT 5.540 0.380 5.830 0.425 ;
      RECT 2.235 0.425 5.830 0.565 ;
      RECT 2.235 0.565 2.525 0.610 ;
      RECT 5.540 0.565 5.830 0.610 ;
      RECT 5.110 0.705 5.400 0.750 ;
      RECT 5.110 0.750 6.775 0.785 ;
      RECT 0.205 0.785 0.435 1.075 ;
      RECT 3.035 0.785 3.265 1.075 ;
      RECT 4.370 0.785 4.600 1.075 ;
      RECT 5.110 0.785 6.820 0.890 ;
      RECT 7.090 0.785 7.320 1.075 ;
      RECT 5.110 0.890 5.400 0.935 ;
      RECT 6.590 0.890 6.820 1.075 ;
      RECT 0.250 1.075 0.390 1.245 ;
      RECT 3.080 1.075 3.220 1.245 ;
      RECT 4.415 1.075 4.555 1.245 ;
      RECT 7.135 1.075 7.275 1.260 ;
      RECT 6.345 1.215 6.635 1.260 ;
      RECT 0.250 1.245 3.220 1.385 ;
      RECT 4.415 1.245 6.015 1.260 ;
      RECT 4.415 1.260 6.060 1.385 ;
      RECT 6.345 1.260 7.275 1.400 ;
      RECT 1.575 1.385 1.805 1.550 ;
      RECT 5.830 1.385 6.060 1.550 ;
      RECT 6.345 1.400 6.635 1.445 ;
      RECT 0.855 1.770 1.145 1.815 ;
      RECT 4.680 1.770 4.970 1.815 ;
      RECT 0.855 1.815 4.970 1.955 ;
      RECT 0.855 1.955 1.145 2.000 ;
      RECT 4.680 1.955 4.970 2.000 ;
  END
END mux4

END LIBRARY
