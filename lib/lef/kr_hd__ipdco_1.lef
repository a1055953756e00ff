VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__ipdco_1
  CLASS CORE ;
  FOREIGN kr_hd__ipdco_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.950 1.160 4.280 1.330 ;
        RECT 4.030 1.160 4.200 1.330 ;
        RECT 7.760 1.245 8.090 1.415 ;
        RECT 7.840 1.245 8.115 1.415 ;
        RECT 7.945 1.245 8.115 1.415 ;
        RECT 10.245 1.080 10.575 1.250 ;
        RECT 10.265 1.075 10.435 1.245 ;
        RECT 10.265 1.075 10.435 1.250 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.170 1.160 2.500 1.330 ;
        RECT 2.250 1.160 2.420 1.840 ;
        RECT 2.250 1.670 2.420 1.840 ;
        RECT 2.420 1.660 2.590 1.830 ;
        RECT 2.590 1.660 2.920 1.830 ;
        RECT 2.670 1.660 2.840 1.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.410 0.415 12.580 0.745 ;
        RECT 12.410 0.565 12.580 0.735 ;
        RECT 12.410 1.630 12.580 2.300 ;
        RECT 12.410 1.660 12.580 1.830 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.880 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.070 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.880 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.880 0.085 ;
        RECT 0.000 2.635 12.880 2.805 ;
        RECT 0.145 0.820 0.315 0.990 ;
        RECT 0.145 0.820 0.315 1.075 ;
        RECT 0.145 0.905 1.520 1.075 ;
        RECT 0.145 1.670 0.315 1.840 ;
        RECT 0.145 1.670 0.775 1.840 ;
        RECT 0.295 0.300 0.465 0.630 ;
        RECT 0.295 0.425 0.465 0.595 ;
        RECT 0.295 2.090 0.465 2.720 ;
        RECT 0.425 1.245 0.755 1.415 ;
        RECT 0.505 1.245 0.775 1.415 ;
        RECT 0.605 1.245 0.775 1.415 ;
        RECT 0.605 1.245 0.775 1.500 ;
        RECT 0.605 1.330 1.520 1.500 ;
        RECT 0.605 1.670 0.775 1.840 ;
        RECT 0.715 0.000 0.885 0.630 ;
        RECT 0.715 2.090 0.885 2.420 ;
        RECT 0.715 2.125 0.885 2.295 ;
        RECT 1.270 0.990 1.600 1.160 ;
        RECT 1.350 0.425 1.520 0.595 ;
        RECT 1.350 0.425 2.180 0.595 ;
        RECT 1.350 0.905 1.520 1.160 ;
        RECT 1.350 1.330 1.520 2.295 ;
        RECT 1.350 2.125 1.695 2.295 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 1.710 1.660 2.040 1.830 ;
        RECT 1.790 1.660 1.960 1.830 ;
        RECT 2.010 0.300 2.180 0.630 ;
        RECT 2.010 0.425 2.180 0.595 ;
        RECT 2.040 2.090 2.210 2.420 ;
        RECT 2.040 2.125 2.210 2.295 ;
        RECT 2.460 0.415 2.630 0.745 ;
        RECT 2.460 0.565 2.630 0.935 ;
        RECT 2.460 0.765 2.630 0.935 ;
        RECT 2.460 2.090 2.630 2.720 ;
        RECT 2.880 0.415 3.050 0.745 ;
        RECT 2.880 0.425 3.050 0.595 ;
        RECT 2.880 2.125 3.050 2.295 ;
        RECT 2.880 2.125 3.570 2.295 ;
        RECT 3.400 0.415 3.570 0.745 ;
        RECT 3.400 0.425 3.570 0.595 ;
        RECT 3.400 1.975 3.570 2.305 ;
        RECT 3.400 2.125 3.570 2.295 ;
        RECT 3.820 0.415 3.990 0.745 ;
        RECT 3.820 0.565 3.990 0.935 ;
        RECT 3.820 0.765 3.990 0.935 ;
        RECT 3.820 1.975 3.990 2.720 ;
        RECT 4.240 0.415 4.410 0.745 ;
        RECT 4.240 0.425 4.410 0.595 ;
        RECT 4.370 1.660 4.700 1.830 ;
        RECT 4.450 1.660 6.155 1.830 ;
        RECT 4.685 0.000 4.855 0.630 ;
        RECT 4.715 2.090 4.885 2.720 ;
        RECT 4.895 1.245 5.225 1.415 ;
        RECT 4.975 1.245 5.405 1.415 ;
        RECT 5.235 0.300 5.405 0.630 ;
        RECT 5.235 0.425 5.405 1.075 ;
        RECT 5.235 0.905 5.780 1.075 ;
        RECT 5.235 1.245 5.405 1.415 ;
        RECT 5.235 2.090 5.405 2.420 ;
        RECT 5.235 2.095 5.780 2.265 ;
        RECT 5.610 0.425 5.780 0.595 ;
        RECT 5.610 0.425 6.155 0.595 ;
        RECT 5.610 0.905 5.780 1.330 ;
        RECT 5.610 1.160 6.365 1.330 ;
        RECT 5.610 1.830 5.985 1.925 ;
        RECT 5.610 1.925 5.780 2.265 ;
        RECT 5.610 1.925 6.155 2.095 ;
        RECT 5.985 0.415 6.155 0.745 ;
        RECT 5.985 1.160 6.155 2.095 ;
        RECT 6.115 1.160 6.445 1.330 ;
        RECT 6.545 0.000 6.715 0.630 ;
        RECT 6.690 2.090 6.860 2.420 ;
        RECT 6.690 2.095 7.175 2.265 ;
        RECT 6.820 1.245 7.150 1.415 ;
        RECT 6.860 2.090 7.005 2.095 ;
        RECT 6.900 1.245 7.540 1.415 ;
        RECT 7.005 0.425 7.175 1.075 ;
        RECT 7.005 0.425 7.280 0.595 ;
        RECT 7.005 0.905 7.175 1.075 ;
        RECT 7.005 1.585 7.175 1.755 ;
        RECT 7.005 1.585 7.175 2.265 ;
        RECT 7.110 0.300 7.280 0.630 ;
        RECT 7.370 0.905 7.540 1.415 ;
        RECT 7.370 0.905 7.800 1.075 ;
        RECT 7.370 1.245 7.540 1.840 ;
        RECT 7.370 1.670 7.905 1.840 ;
        RECT 7.370 2.090 7.540 2.720 ;
        RECT 7.630 0.300 7.800 0.630 ;
        RECT 7.630 0.425 7.800 1.075 ;
        RECT 7.735 1.670 7.905 2.265 ;
        RECT 7.735 2.095 8.220 2.265 ;
        RECT 7.905 2.090 8.050 2.095 ;
        RECT 8.050 0.000 8.220 0.630 ;
        RECT 8.050 2.090 8.220 2.420 ;
        RECT 8.365 1.080 8.535 1.925 ;
        RECT 8.365 1.080 8.855 1.250 ;
        RECT 8.365 1.755 8.535 1.925 ;
        RECT 8.605 0.990 8.935 1.160 ;
        RECT 8.685 0.990 8.855 1.250 ;
        RECT 8.685 2.125 8.855 2.295 ;
        RECT 8.685 2.125 9.185 2.295 ;
        RECT 9.015 1.330 9.185 1.500 ;
        RECT 9.015 1.330 9.185 2.295 ;
        RECT 9.345 0.300 9.515 0.630 ;
        RECT 9.345 0.425 9.515 0.595 ;
        RECT 9.375 1.630 9.545 2.720 ;
        RECT 9.480 1.105 9.650 1.275 ;
        RECT 9.480 1.105 9.755 1.275 ;
        RECT 9.505 1.080 9.835 1.250 ;
        RECT 9.585 1.080 9.755 1.275 ;
        RECT 9.955 0.415 10.125 0.745 ;
        RECT 9.955 1.445 10.125 1.615 ;
        RECT 9.955 1.445 10.125 1.755 ;
        RECT 9.955 1.585 10.955 1.755 ;
        RECT 9.955 2.090 10.125 2.420 ;
        RECT 9.955 2.095 10.125 2.265 ;
        RECT 10.535 0.000 10.705 0.745 ;
        RECT 10.535 2.090 10.705 2.720 ;
        RECT 10.705 1.585 11.035 1.755 ;
        RECT 10.785 0.905 10.955 1.415 ;
        RECT 10.785 0.905 11.195 1.075 ;
        RECT 10.785 1.245 10.955 1.415 ;
        RECT 10.785 1.245 11.355 1.415 ;
        RECT 10.785 1.585 12.130 1.755 ;
        RECT 10.955 1.075 11.195 1.245 ;
        RECT 11.025 0.425 11.195 0.595 ;
        RECT 11.025 0.425 11.195 1.075 ;
        RECT 11.185 1.245 11.515 1.415 ;
        RECT 11.515 0.415 11.685 0.745 ;
        RECT 11.515 0.425 11.685 0.595 ;
        RECT 11.515 1.585 11.685 2.180 ;
        RECT 11.515 1.975 11.685 2.305 ;
        RECT 11.960 0.000 12.130 0.745 ;
        RECT 11.960 1.080 12.130 1.250 ;
        RECT 11.960 1.080 12.130 1.755 ;
        RECT 11.960 1.080 12.370 1.250 ;
        RECT 11.960 1.975 12.130 2.720 ;
        RECT 12.120 1.080 12.450 1.250 ;
      LAYER met1 ;
        RECT 0.085 0.790 0.375 1.020 ;
        RECT 0.085 1.640 0.375 1.870 ;
        RECT 0.145 0.425 0.315 2.295 ;
        RECT 0.145 0.425 0.465 0.595 ;
        RECT 0.145 0.820 0.315 0.990 ;
        RECT 0.145 1.670 0.315 1.840 ;
        RECT 0.145 2.125 0.885 2.295 ;
        RECT 0.235 0.395 0.525 0.625 ;
        RECT 0.545 1.215 0.835 1.445 ;
        RECT 0.545 1.640 0.835 1.870 ;
        RECT 0.605 0.765 0.775 1.415 ;
        RECT 0.605 0.765 0.885 0.935 ;
        RECT 0.605 1.670 0.775 1.955 ;
        RECT 0.605 1.785 1.960 1.955 ;
        RECT 0.655 1.955 0.945 2.095 ;
        RECT 0.655 2.095 0.945 2.325 ;
        RECT 0.715 0.425 0.885 0.935 ;
        RECT 0.715 0.425 1.520 0.595 ;
        RECT 1.290 0.395 1.580 0.625 ;
        RECT 1.465 2.095 1.755 2.325 ;
        RECT 1.525 2.125 2.210 2.295 ;
        RECT 1.730 1.630 2.020 1.860 ;
        RECT 1.790 1.660 1.960 1.955 ;
        RECT 1.950 0.395 2.240 0.625 ;
        RECT 1.980 2.095 2.270 2.325 ;
        RECT 2.010 0.425 3.050 0.595 ;
        RECT 2.040 2.125 3.050 2.295 ;
        RECT 2.190 1.640 2.480 1.870 ;
        RECT 2.250 1.670 2.420 1.955 ;
        RECT 2.250 1.785 2.840 1.955 ;
        RECT 2.400 0.735 2.690 0.965 ;
        RECT 2.460 0.765 3.990 0.935 ;
        RECT 2.480 1.640 2.610 1.785 ;
        RECT 2.610 1.630 2.900 1.860 ;
        RECT 2.670 1.660 2.840 1.955 ;
        RECT 2.820 0.395 3.110 0.625 ;
        RECT 2.820 2.095 3.110 2.325 ;
        RECT 3.340 0.395 3.630 0.625 ;
        RECT 3.340 2.095 3.630 2.325 ;
        RECT 3.400 0.425 4.410 0.595 ;
        RECT 3.400 2.125 8.855 2.295 ;
        RECT 3.760 0.735 4.050 0.965 ;
        RECT 3.970 1.130 4.260 1.360 ;
        RECT 4.030 1.105 4.200 1.330 ;
        RECT 4.030 1.105 4.620 1.275 ;
        RECT 4.180 0.395 4.470 0.625 ;
        RECT 4.240 0.425 5.780 0.595 ;
        RECT 4.450 0.765 4.620 1.275 ;
        RECT 4.450 0.765 6.155 0.935 ;
        RECT 5.175 1.215 5.465 1.445 ;
        RECT 5.235 1.105 5.405 1.415 ;
        RECT 5.235 1.105 7.175 1.275 ;
        RECT 5.550 0.395 5.840 0.625 ;
        RECT 5.985 0.425 6.155 0.935 ;
        RECT 5.985 0.425 8.535 0.595 ;
        RECT 6.945 0.875 7.235 1.105 ;
        RECT 6.945 1.555 7.235 1.785 ;
        RECT 7.005 0.905 7.175 1.755 ;
        RECT 7.885 1.215 8.175 1.445 ;
        RECT 7.945 1.105 8.115 1.415 ;
        RECT 7.945 1.105 8.535 1.275 ;
        RECT 8.305 1.725 8.595 1.955 ;
        RECT 8.365 0.425 8.535 1.275 ;
        RECT 8.365 0.765 10.435 0.935 ;
        RECT 8.365 1.755 8.535 1.955 ;
        RECT 8.365 1.785 9.650 1.955 ;
        RECT 8.625 2.095 8.915 2.325 ;
        RECT 8.955 1.300 9.245 1.530 ;
        RECT 9.015 1.105 9.185 1.500 ;
        RECT 9.015 1.105 9.650 1.275 ;
        RECT 9.185 1.275 9.245 1.300 ;
        RECT 9.285 0.395 9.575 0.625 ;
        RECT 9.345 0.425 11.195 0.595 ;
        RECT 9.420 1.075 9.710 1.305 ;
        RECT 9.480 1.445 9.650 1.955 ;
        RECT 9.480 1.445 10.125 1.615 ;
        RECT 9.895 1.415 10.185 1.645 ;
        RECT 9.895 2.065 10.185 2.295 ;
        RECT 9.955 1.785 10.125 2.265 ;
        RECT 9.955 1.785 10.590 1.955 ;
        RECT 10.125 1.955 10.185 2.065 ;
        RECT 10.205 0.935 10.265 1.045 ;
        RECT 10.205 1.045 10.495 1.275 ;
        RECT 10.265 0.765 10.435 1.245 ;
        RECT 10.420 1.445 10.590 1.955 ;
        RECT 10.420 1.445 10.955 1.615 ;
        RECT 10.725 1.215 11.015 1.445 ;
        RECT 10.785 1.245 10.955 1.615 ;
        RECT 10.965 0.395 11.255 0.625 ;
        RECT 11.455 0.395 11.745 0.625 ;
        RECT 11.515 0.425 12.130 0.595 ;
        RECT 11.900 1.050 12.190 1.280 ;
        RECT 11.960 0.425 12.130 1.250 ;
        RECT 12.350 0.535 12.640 0.765 ;
        RECT 12.350 1.630 12.640 1.860 ;
        RECT 12.410 0.565 12.580 0.935 ;
        RECT 12.410 0.765 12.735 0.935 ;
        RECT 12.410 1.445 12.580 1.830 ;
        RECT 12.410 1.445 12.735 1.615 ;
        RECT 12.565 0.765 12.735 1.615 ;
        RECT 12.580 1.615 12.640 1.630 ;
  END
END kr_hd__ipdco_1

END LIBRARY
