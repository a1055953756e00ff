VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__ipdco_2
  CLASS CORE ;
  FOREIGN kr_hd__ipdco_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 4.865 1.080 5.195 1.250 ;
        RECT 4.945 1.080 5.115 1.250 ;
        RECT 5.665 1.330 5.835 1.500 ;
        RECT 5.665 1.330 5.835 1.955 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 9.380 1.585 9.550 1.755 ;
        RECT 9.380 1.585 9.865 1.755 ;
        RECT 9.615 1.160 9.945 1.330 ;
        RECT 9.695 1.160 9.865 1.755 ;
        RECT 9.695 1.245 10.760 1.415 ;
        RECT 10.510 1.245 10.840 1.415 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.665 1.160 6.995 1.330 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.810 0.415 0.980 0.745 ;
        RECT 0.810 0.425 0.980 0.595 ;
        RECT 0.810 1.630 0.980 2.300 ;
        RECT 0.810 2.125 0.980 2.295 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.530 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 13.340 0.085 ;
        RECT 0.000 2.635 13.340 2.805 ;
        RECT 0.390 0.000 0.560 0.745 ;
        RECT 0.390 1.630 0.560 2.720 ;
        RECT 0.520 1.080 0.850 1.250 ;
        RECT 0.600 1.080 0.770 1.250 ;
        RECT 1.230 0.000 1.400 0.745 ;
        RECT 1.230 1.630 1.400 2.720 ;
        RECT 1.360 1.080 1.690 1.250 ;
        RECT 1.440 1.080 2.340 1.250 ;
        RECT 1.650 0.415 1.820 0.745 ;
        RECT 1.650 0.565 1.820 0.735 ;
        RECT 1.650 1.630 1.820 2.300 ;
        RECT 1.650 1.785 1.820 1.955 ;
        RECT 2.170 0.425 2.340 0.595 ;
        RECT 2.170 0.425 2.340 1.250 ;
        RECT 2.170 2.090 2.340 2.720 ;
        RECT 2.300 1.585 2.630 1.755 ;
        RECT 2.380 1.585 3.045 1.755 ;
        RECT 2.530 0.000 2.700 0.630 ;
        RECT 2.530 0.820 2.700 0.990 ;
        RECT 2.530 0.820 2.700 1.160 ;
        RECT 2.530 0.990 3.335 1.160 ;
        RECT 2.590 2.090 2.760 2.420 ;
        RECT 2.590 2.125 2.760 2.295 ;
        RECT 2.875 1.160 3.165 1.245 ;
        RECT 2.875 1.245 3.610 1.330 ;
        RECT 2.875 1.330 3.045 1.755 ;
        RECT 2.875 1.330 3.780 1.500 ;
        RECT 2.875 1.585 3.045 1.755 ;
        RECT 3.085 0.990 3.415 1.160 ;
        RECT 3.165 0.425 3.335 0.595 ;
        RECT 3.165 0.425 3.780 0.595 ;
        RECT 3.165 0.990 3.335 1.245 ;
        RECT 3.165 1.075 3.780 1.245 ;
        RECT 3.610 0.425 3.780 0.905 ;
        RECT 3.610 0.735 3.780 0.905 ;
        RECT 3.610 1.075 3.780 1.500 ;
        RECT 3.985 1.080 4.315 1.250 ;
        RECT 4.055 0.300 4.225 0.630 ;
        RECT 4.055 0.425 4.225 0.595 ;
        RECT 4.055 1.080 4.225 1.250 ;
        RECT 4.315 1.630 4.485 2.300 ;
        RECT 4.315 2.125 4.485 2.295 ;
        RECT 4.735 0.415 4.905 0.745 ;
        RECT 4.735 1.630 4.905 2.720 ;
        RECT 5.180 0.000 5.350 0.630 ;
        RECT 5.665 0.425 5.835 0.595 ;
        RECT 5.665 0.425 6.675 0.595 ;
        RECT 5.765 0.990 6.095 1.160 ;
        RECT 5.845 0.820 6.015 1.160 ;
        RECT 5.845 0.820 6.675 0.990 ;
        RECT 6.125 0.425 6.295 0.595 ;
        RECT 6.125 1.330 6.295 1.500 ;
        RECT 6.125 1.330 6.295 2.295 ;
        RECT 6.125 2.125 7.125 2.295 ;
        RECT 6.505 0.300 6.675 0.630 ;
        RECT 6.505 0.425 6.675 0.595 ;
        RECT 6.505 0.820 6.675 0.990 ;
        RECT 6.955 0.415 7.125 0.745 ;
        RECT 6.955 0.565 7.125 0.935 ;
        RECT 6.955 0.765 7.125 0.935 ;
        RECT 6.955 2.090 7.125 2.420 ;
        RECT 6.955 2.125 7.125 2.295 ;
        RECT 7.085 1.660 7.415 1.830 ;
        RECT 7.165 1.160 7.335 1.830 ;
        RECT 7.165 1.160 8.295 1.330 ;
        RECT 7.165 1.660 7.335 1.840 ;
        RECT 7.165 1.670 7.920 1.840 ;
        RECT 7.375 0.415 7.545 0.745 ;
        RECT 7.375 0.425 7.545 0.595 ;
        RECT 7.375 1.160 7.545 1.330 ;
        RECT 7.375 2.090 7.545 2.720 ;
        RECT 7.750 1.670 7.920 2.010 ;
        RECT 7.750 1.840 8.295 2.010 ;
        RECT 8.125 0.300 8.295 0.630 ;
        RECT 8.125 0.425 8.295 1.330 ;
        RECT 8.125 1.840 8.295 2.265 ;
        RECT 8.125 2.090 8.295 2.420 ;
        RECT 8.255 1.500 8.585 1.670 ;
        RECT 8.335 1.500 9.095 1.670 ;
        RECT 8.545 2.090 8.715 2.720 ;
        RECT 8.570 0.000 8.740 0.630 ;
        RECT 8.730 1.075 9.060 1.245 ;
        RECT 8.810 1.075 8.980 1.275 ;
        RECT 8.810 1.105 8.980 1.275 ;
        RECT 8.925 1.500 9.095 2.180 ;
        RECT 8.925 2.010 9.235 2.180 ;
        RECT 9.040 0.415 9.210 0.745 ;
        RECT 9.040 0.425 9.210 0.595 ;
        RECT 9.065 1.975 9.235 2.305 ;
        RECT 9.065 2.125 9.235 2.295 ;
        RECT 9.485 0.415 9.655 0.745 ;
        RECT 9.485 0.565 9.655 0.935 ;
        RECT 9.485 0.765 9.655 0.935 ;
        RECT 9.485 1.975 9.655 2.720 ;
        RECT 9.905 0.415 10.075 0.745 ;
        RECT 9.905 0.425 10.075 0.595 ;
        RECT 10.035 1.660 10.365 1.830 ;
        RECT 10.115 1.660 10.285 1.830 ;
        RECT 10.115 1.660 12.430 1.830 ;
        RECT 10.350 0.000 10.520 0.630 ;
        RECT 10.380 2.090 10.550 2.720 ;
        RECT 10.800 0.300 10.970 0.630 ;
        RECT 10.800 0.425 10.970 0.595 ;
        RECT 10.800 2.090 10.970 2.420 ;
        RECT 10.800 2.125 10.970 2.295 ;
        RECT 11.320 0.000 11.490 0.630 ;
        RECT 11.320 2.090 11.490 2.720 ;
        RECT 11.450 1.245 11.780 1.415 ;
        RECT 11.530 1.245 11.700 1.415 ;
        RECT 11.530 1.245 12.170 1.415 ;
        RECT 11.740 0.300 11.910 0.630 ;
        RECT 11.740 0.425 11.910 0.595 ;
        RECT 11.740 2.090 11.910 2.420 ;
        RECT 11.740 2.125 11.910 2.295 ;
        RECT 12.000 1.245 12.170 1.415 ;
        RECT 12.260 0.300 12.430 0.630 ;
        RECT 12.260 0.425 12.560 0.595 ;
        RECT 12.260 1.585 12.430 2.265 ;
        RECT 12.260 1.585 13.195 1.755 ;
        RECT 12.260 2.090 12.430 2.420 ;
        RECT 12.390 0.425 12.560 0.990 ;
        RECT 12.390 0.820 13.195 0.990 ;
        RECT 12.440 1.245 12.770 1.415 ;
        RECT 12.520 1.245 12.690 1.415 ;
        RECT 12.780 0.000 12.950 0.630 ;
        RECT 12.780 2.090 12.950 2.720 ;
        RECT 13.025 0.820 13.195 1.755 ;
      LAYER met1 ;
        RECT 0.145 0.425 0.315 2.295 ;
        RECT 0.145 0.425 0.980 0.595 ;
        RECT 0.145 2.125 0.980 2.295 ;
        RECT 0.495 1.105 0.665 1.955 ;
        RECT 0.495 1.105 0.770 1.275 ;
        RECT 0.495 1.785 1.820 1.955 ;
        RECT 0.540 1.050 0.830 1.280 ;
        RECT 0.600 1.080 0.770 1.275 ;
        RECT 0.750 0.395 1.040 0.625 ;
        RECT 0.750 2.095 1.040 2.325 ;
        RECT 1.590 0.535 1.880 0.765 ;
        RECT 1.590 1.755 1.880 1.985 ;
        RECT 1.650 0.565 1.820 0.935 ;
        RECT 1.650 0.765 2.700 0.935 ;
        RECT 1.650 1.785 3.045 1.955 ;
        RECT 2.110 0.395 2.400 0.625 ;
        RECT 2.170 0.425 4.225 0.595 ;
        RECT 2.470 0.790 2.760 1.020 ;
        RECT 2.530 0.765 2.700 0.990 ;
        RECT 2.530 2.095 2.820 2.325 ;
        RECT 2.590 2.125 3.780 2.295 ;
        RECT 2.815 1.555 3.105 1.785 ;
        RECT 2.875 1.585 3.045 1.955 ;
        RECT 3.105 0.395 3.395 0.625 ;
        RECT 3.165 0.425 3.335 0.595 ;
        RECT 3.550 0.595 3.840 0.705 ;
        RECT 3.550 0.705 3.840 0.935 ;
        RECT 3.610 0.735 3.780 2.295 ;
        RECT 3.610 2.125 4.485 2.295 ;
        RECT 3.625 0.525 3.770 0.670 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 3.995 1.050 4.285 1.280 ;
        RECT 4.055 0.765 4.225 1.250 ;
        RECT 4.055 0.765 4.800 0.935 ;
        RECT 4.225 0.935 4.285 1.050 ;
        RECT 4.255 2.095 4.545 2.325 ;
        RECT 4.630 0.425 4.800 0.935 ;
        RECT 4.630 0.425 5.835 0.595 ;
        RECT 4.885 1.050 5.175 1.280 ;
        RECT 4.945 1.080 5.115 1.275 ;
        RECT 4.945 1.105 5.835 1.275 ;
        RECT 5.605 0.395 5.895 0.625 ;
        RECT 5.605 1.275 5.665 1.300 ;
        RECT 5.605 1.300 5.895 1.530 ;
        RECT 5.605 1.755 5.895 1.985 ;
        RECT 5.665 1.105 5.835 1.500 ;
        RECT 5.665 1.785 9.550 1.955 ;
        RECT 6.065 0.395 6.355 0.625 ;
        RECT 6.065 1.300 6.355 1.530 ;
        RECT 6.125 0.425 6.295 1.500 ;
        RECT 6.355 0.395 6.445 0.625 ;
        RECT 6.445 0.395 6.735 0.625 ;
        RECT 6.445 0.790 6.735 1.020 ;
        RECT 6.505 0.425 7.545 0.595 ;
        RECT 6.505 0.820 6.675 1.275 ;
        RECT 6.505 1.105 7.545 1.275 ;
        RECT 6.675 1.020 6.735 1.105 ;
        RECT 6.895 0.735 7.185 0.965 ;
        RECT 6.895 2.095 7.185 2.325 ;
        RECT 6.955 0.765 9.655 0.935 ;
        RECT 6.955 2.125 9.235 2.295 ;
        RECT 7.315 0.395 7.605 0.625 ;
        RECT 7.315 1.130 7.605 1.360 ;
        RECT 7.375 1.105 7.545 1.330 ;
        RECT 8.750 1.075 9.040 1.305 ;
        RECT 8.810 1.105 10.285 1.275 ;
        RECT 8.980 0.395 9.270 0.625 ;
        RECT 9.005 2.095 9.295 2.325 ;
        RECT 9.040 0.425 10.075 0.595 ;
        RECT 9.320 1.555 9.610 1.785 ;
        RECT 9.380 1.585 9.550 1.955 ;
        RECT 9.425 0.735 9.715 0.965 ;
        RECT 9.845 0.395 10.135 0.625 ;
        RECT 10.055 1.630 10.345 1.860 ;
        RECT 10.115 1.105 10.285 1.830 ;
        RECT 10.740 0.395 11.030 0.625 ;
        RECT 10.740 2.095 11.030 2.325 ;
        RECT 10.800 0.425 11.355 0.595 ;
        RECT 10.800 2.125 11.230 2.295 ;
        RECT 11.030 2.095 11.060 2.125 ;
        RECT 11.060 1.445 11.230 2.295 ;
        RECT 11.060 1.445 11.700 1.615 ;
        RECT 11.185 0.425 11.355 0.935 ;
        RECT 11.185 0.765 12.170 0.935 ;
        RECT 11.470 1.215 11.760 1.445 ;
        RECT 11.530 1.245 11.700 1.615 ;
        RECT 11.680 0.395 11.970 0.625 ;
        RECT 11.680 2.095 11.970 2.325 ;
        RECT 11.740 0.425 13.195 0.595 ;
        RECT 11.740 2.125 13.195 2.295 ;
        RECT 11.940 1.215 12.230 1.445 ;
        RECT 12.000 0.765 12.170 1.415 ;
        RECT 12.460 1.215 12.750 1.445 ;
        RECT 12.520 1.105 12.690 1.415 ;
        RECT 12.520 1.105 13.195 1.275 ;
        RECT 13.025 0.425 13.195 1.275 ;
        RECT 13.025 1.105 13.195 2.295 ;
  END
END kr_hd__ipdco_2

END LIBRARY
