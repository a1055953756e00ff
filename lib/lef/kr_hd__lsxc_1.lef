VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__lsxc_1
  CLASS CORE ;
  FOREIGN kr_hd__lsxc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.230 1.080 1.560 1.250 ;
        RECT 1.310 1.080 1.950 1.250 ;
        RECT 1.780 1.080 1.950 1.925 ;
        RECT 1.780 1.755 1.950 1.925 ;
        RECT 6.700 1.785 6.870 1.955 ;
        RECT 6.700 1.785 8.270 1.955 ;
        RECT 7.315 1.075 7.645 1.245 ;
        RECT 7.395 1.075 8.270 1.245 ;
        RECT 8.020 1.160 8.350 1.330 ;
        RECT 8.100 1.075 8.270 1.330 ;
        RECT 8.100 1.160 8.270 1.955 ;
    END
  END A
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 4.780 0.405 7.350 0.725 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.270 2.910 ;
        RECT 2.730 2.265 9.320 3.105 ;
        RECT 8.780 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.415 0.375 0.745 ;
        RECT 0.205 0.565 0.375 0.735 ;
        RECT 0.205 1.630 0.375 2.300 ;
        RECT 0.205 1.660 0.375 1.830 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.335 1.080 0.665 1.250 ;
        RECT 0.415 0.990 0.585 1.250 ;
        RECT 0.415 0.990 1.060 1.160 ;
        RECT 0.415 1.080 0.700 1.250 ;
        RECT 0.530 1.080 0.700 1.500 ;
        RECT 0.530 1.330 0.820 1.500 ;
        RECT 0.650 0.000 0.820 0.745 ;
        RECT 0.650 1.330 0.820 1.615 ;
        RECT 0.650 1.445 0.820 1.615 ;
        RECT 0.650 2.090 0.820 2.720 ;
        RECT 0.700 1.160 0.820 1.330 ;
        RECT 0.890 0.990 1.060 1.160 ;
        RECT 0.995 0.565 1.165 0.735 ;
        RECT 0.995 0.565 1.270 0.735 ;
        RECT 1.100 0.415 1.270 0.745 ;
        RECT 1.100 2.090 1.270 2.420 ;
        RECT 1.230 1.660 1.560 1.830 ;
        RECT 1.310 1.445 1.480 1.615 ;
        RECT 1.310 1.445 1.480 1.830 ;
        RECT 1.520 2.090 1.690 2.420 ;
        RECT 1.520 2.125 1.690 2.295 ;
        RECT 1.780 0.000 1.950 0.745 ;
        RECT 2.040 2.090 2.210 2.420 ;
        RECT 2.040 2.125 2.210 2.295 ;
        RECT 2.145 0.565 2.315 1.275 ;
        RECT 2.145 0.565 2.630 0.735 ;
        RECT 2.145 1.105 2.315 1.275 ;
        RECT 2.170 1.585 2.500 1.755 ;
        RECT 2.250 1.585 2.840 1.755 ;
        RECT 2.315 0.735 2.460 0.745 ;
        RECT 2.460 0.415 2.630 0.745 ;
        RECT 2.460 0.425 2.630 0.595 ;
        RECT 2.460 2.090 2.630 2.420 ;
        RECT 2.630 1.075 2.960 1.245 ;
        RECT 2.670 1.445 2.840 1.615 ;
        RECT 2.670 1.445 2.840 1.755 ;
        RECT 2.785 1.075 3.300 1.245 ;
        RECT 2.880 0.000 3.050 0.745 ;
        RECT 2.880 2.090 3.050 2.720 ;
        RECT 3.050 1.585 3.380 1.755 ;
        RECT 3.130 1.075 3.300 1.755 ;
        RECT 3.130 1.585 5.310 1.755 ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 3.365 0.425 3.995 0.595 ;
        RECT 3.365 2.125 3.535 2.295 ;
        RECT 3.365 2.125 7.290 2.295 ;
        RECT 3.825 0.425 3.995 1.275 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 4.840 0.400 5.010 0.730 ;
        RECT 4.840 0.480 5.010 0.650 ;
        RECT 5.140 1.245 5.310 1.755 ;
        RECT 5.140 1.245 6.030 1.415 ;
        RECT 5.440 0.400 5.610 0.730 ;
        RECT 5.440 0.480 5.610 0.650 ;
        RECT 5.860 0.400 6.030 0.730 ;
        RECT 5.860 0.480 6.030 1.415 ;
        RECT 5.860 0.905 6.870 1.075 ;
        RECT 5.860 1.245 6.450 1.415 ;
        RECT 6.030 1.075 6.450 1.245 ;
        RECT 6.280 0.400 6.450 0.730 ;
        RECT 6.280 0.480 6.450 0.650 ;
        RECT 6.280 1.245 6.450 1.615 ;
        RECT 6.280 1.445 7.810 1.615 ;
        RECT 6.700 0.400 6.870 0.730 ;
        RECT 6.700 0.480 6.870 1.075 ;
        RECT 7.120 0.400 7.290 0.730 ;
        RECT 7.120 0.480 7.290 0.650 ;
        RECT 7.120 2.125 7.290 2.295 ;
        RECT 7.640 1.445 7.810 1.615 ;
        RECT 7.890 0.000 8.060 0.745 ;
        RECT 8.310 0.415 8.480 0.745 ;
        RECT 8.310 0.425 8.480 0.595 ;
        RECT 8.885 0.425 9.055 0.595 ;
        RECT 8.885 0.425 9.055 1.615 ;
        RECT 8.885 1.445 9.055 1.615 ;
      LAYER met1 ;
        RECT 0.145 0.535 0.435 0.765 ;
        RECT 0.145 1.630 0.435 1.860 ;
        RECT 0.205 0.565 0.375 1.830 ;
        RECT 0.590 1.415 0.880 1.645 ;
        RECT 0.650 1.445 0.820 2.295 ;
        RECT 0.650 2.125 1.690 2.295 ;
        RECT 0.830 0.960 1.120 1.190 ;
        RECT 0.890 0.765 1.060 1.160 ;
        RECT 0.890 0.765 1.165 0.935 ;
        RECT 0.935 0.535 1.225 0.765 ;
        RECT 0.995 0.565 1.165 0.935 ;
        RECT 0.995 0.765 2.955 0.935 ;
        RECT 1.060 0.935 1.120 0.960 ;
        RECT 1.250 1.415 1.540 1.645 ;
        RECT 1.310 1.105 1.480 1.615 ;
        RECT 1.310 1.105 2.315 1.275 ;
        RECT 1.460 2.095 1.750 2.325 ;
        RECT 1.480 1.275 1.540 1.415 ;
        RECT 1.720 1.725 2.010 1.955 ;
        RECT 1.780 1.755 1.950 1.955 ;
        RECT 1.780 1.785 6.870 1.955 ;
        RECT 1.980 2.095 2.270 2.325 ;
        RECT 2.040 2.125 3.535 2.295 ;
        RECT 2.085 1.075 2.375 1.305 ;
        RECT 2.400 0.395 2.690 0.625 ;
        RECT 2.460 0.425 3.535 0.595 ;
        RECT 2.610 1.415 2.900 1.645 ;
        RECT 2.670 1.445 2.955 1.615 ;
        RECT 2.785 0.765 2.955 1.615 ;
        RECT 3.305 0.395 3.595 0.625 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 3.765 1.075 4.055 1.305 ;
        RECT 3.825 1.105 7.185 1.275 ;
        RECT 4.780 0.435 7.350 0.695 ;
        RECT 4.780 0.450 5.070 0.680 ;
        RECT 5.065 0.435 5.385 0.695 ;
        RECT 5.380 0.450 5.670 0.680 ;
        RECT 6.220 0.450 6.510 0.680 ;
        RECT 6.640 1.755 6.930 1.985 ;
        RECT 7.015 1.105 7.185 1.615 ;
        RECT 7.015 1.445 7.290 1.615 ;
        RECT 7.060 0.450 7.350 0.680 ;
        RECT 7.060 2.095 7.350 2.325 ;
        RECT 7.120 1.445 7.290 2.295 ;
        RECT 7.580 1.415 7.870 1.645 ;
        RECT 7.640 1.445 9.055 1.615 ;
        RECT 8.250 0.395 8.540 0.625 ;
        RECT 8.310 0.425 9.055 0.595 ;
        RECT 8.825 0.395 9.115 0.625 ;
        RECT 8.825 1.415 9.115 1.645 ;
      LAYER met2 ;
        RECT 5.095 0.405 5.355 0.725 ;
  END
END kr_hd__lsxc_1

END LIBRARY
