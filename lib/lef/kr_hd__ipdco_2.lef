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
        RECT 4.945 1.080 5.350 1.250 ;
        RECT 5.180 1.080 5.350 1.925 ;
        RECT 5.180 1.755 5.835 1.925 ;
        RECT 5.665 1.755 5.835 2.295 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 9.195 1.080 9.525 1.250 ;
        RECT 9.275 1.080 9.865 1.250 ;
        RECT 9.695 1.080 9.865 1.275 ;
        RECT 9.695 1.105 9.865 1.275 ;
        RECT 10.510 1.585 10.840 1.755 ;
        RECT 10.590 1.585 10.760 1.755 ;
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
        RECT 0.600 1.080 1.190 1.250 ;
        RECT 1.020 1.080 1.190 1.275 ;
        RECT 1.020 1.105 1.190 1.275 ;
        RECT 1.230 0.000 1.400 0.745 ;
        RECT 1.230 1.630 1.400 2.720 ;
        RECT 1.360 1.080 1.690 1.250 ;
        RECT 1.440 1.080 2.340 1.250 ;
        RECT 1.650 0.415 1.820 0.745 ;
        RECT 1.650 0.565 1.820 0.735 ;
        RECT 1.650 1.445 1.820 1.615 ;
        RECT 1.650 1.445 1.820 1.830 ;
        RECT 1.650 1.630 1.820 2.300 ;
        RECT 2.170 0.425 2.340 0.595 ;
        RECT 2.170 0.425 2.340 1.250 ;
        RECT 2.170 1.080 2.760 1.250 ;
        RECT 2.170 2.090 2.340 2.720 ;
        RECT 2.300 1.585 2.630 1.755 ;
        RECT 2.380 1.585 2.550 1.755 ;
        RECT 2.530 0.000 2.700 0.630 ;
        RECT 2.590 1.080 2.760 1.275 ;
        RECT 2.590 1.105 2.760 1.275 ;
        RECT 2.590 2.090 2.760 2.420 ;
        RECT 2.590 2.125 2.760 2.295 ;
        RECT 3.085 0.990 3.415 1.160 ;
        RECT 3.165 0.765 3.335 0.935 ;
        RECT 3.165 0.765 3.335 1.160 ;
        RECT 3.610 0.765 3.780 0.935 ;
        RECT 3.610 0.765 3.780 1.250 ;
        RECT 3.610 1.080 4.225 1.250 ;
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
        RECT 5.665 0.990 5.835 1.160 ;
        RECT 5.665 0.990 6.015 1.160 ;
        RECT 5.765 0.990 6.095 1.160 ;
        RECT 6.125 1.785 6.295 1.955 ;
        RECT 6.125 1.785 6.295 2.265 ;
        RECT 6.125 2.095 7.125 2.265 ;
        RECT 6.505 0.300 6.675 0.630 ;
        RECT 6.505 0.425 6.675 0.595 ;
        RECT 6.955 0.415 7.125 0.745 ;
        RECT 6.955 0.565 7.125 0.935 ;
        RECT 6.955 0.765 7.125 0.935 ;
        RECT 6.955 2.090 7.125 2.420 ;
        RECT 7.085 1.660 7.415 1.830 ;
        RECT 7.165 1.245 7.335 1.830 ;
        RECT 7.165 1.245 7.440 1.415 ;
        RECT 7.165 1.660 7.335 1.840 ;
        RECT 7.165 1.670 7.805 1.840 ;
        RECT 7.270 1.075 7.440 1.415 ;
        RECT 7.270 1.075 7.545 1.245 ;
        RECT 7.270 1.160 7.440 1.330 ;
        RECT 7.375 0.415 7.545 0.745 ;
        RECT 7.375 0.425 7.545 0.595 ;
        RECT 7.375 0.990 7.545 1.245 ;
        RECT 7.375 0.990 7.805 1.160 ;
        RECT 7.375 2.090 7.545 2.720 ;
        RECT 7.635 0.905 7.805 1.160 ;
        RECT 7.635 0.905 8.065 1.075 ;
        RECT 7.635 1.670 7.805 1.925 ;
        RECT 7.635 1.755 8.065 1.925 ;
        RECT 7.895 0.300 8.065 0.630 ;
        RECT 7.895 0.425 8.065 1.075 ;
        RECT 7.895 1.755 8.065 2.265 ;
        RECT 7.895 2.090 8.065 2.420 ;
        RECT 8.025 1.245 8.355 1.415 ;
        RECT 8.105 1.245 8.275 1.415 ;
        RECT 8.315 2.090 8.485 2.720 ;
        RECT 8.340 0.000 8.510 0.630 ;
        RECT 8.500 1.660 8.830 1.830 ;
        RECT 8.580 1.445 8.750 1.615 ;
        RECT 8.580 1.445 8.750 1.830 ;
        RECT 8.925 0.415 9.095 0.745 ;
        RECT 8.925 0.565 9.095 0.935 ;
        RECT 8.925 0.765 9.095 0.935 ;
        RECT 9.065 1.630 9.235 2.300 ;
        RECT 9.065 1.785 9.235 1.955 ;
        RECT 9.380 0.425 9.550 0.595 ;
        RECT 9.380 0.425 9.655 0.595 ;
        RECT 9.485 0.415 9.655 0.745 ;
        RECT 9.485 1.630 9.655 2.720 ;
        RECT 9.905 0.415 10.075 0.745 ;
        RECT 9.905 0.565 10.075 0.735 ;
        RECT 9.905 1.500 10.075 1.670 ;
        RECT 9.905 1.500 10.285 1.670 ;
        RECT 10.035 1.160 10.365 1.330 ;
        RECT 10.035 1.330 10.115 1.500 ;
        RECT 10.115 1.160 10.285 1.670 ;
        RECT 10.115 1.160 10.400 1.330 ;
        RECT 10.230 0.820 10.400 1.330 ;
        RECT 10.230 0.820 12.170 0.990 ;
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
        RECT 11.740 0.300 11.910 0.630 ;
        RECT 11.740 0.425 11.910 0.595 ;
        RECT 11.740 2.090 11.910 2.420 ;
        RECT 11.740 2.125 11.910 2.295 ;
        RECT 12.000 0.820 12.170 0.990 ;
        RECT 12.260 0.300 12.430 0.630 ;
        RECT 12.260 0.425 12.560 0.595 ;
        RECT 12.260 2.090 12.430 2.420 ;
        RECT 12.260 2.095 12.560 2.265 ;
        RECT 12.390 0.425 12.560 1.075 ;
        RECT 12.390 0.765 12.560 0.935 ;
        RECT 12.390 0.905 13.195 1.075 ;
        RECT 12.390 1.670 12.560 2.265 ;
        RECT 12.390 1.670 12.820 1.840 ;
        RECT 12.440 1.245 12.770 1.415 ;
        RECT 12.520 1.245 12.690 1.415 ;
        RECT 12.650 1.585 12.820 1.840 ;
        RECT 12.650 1.585 13.195 1.755 ;
        RECT 12.780 0.000 12.950 0.630 ;
        RECT 12.780 2.090 12.950 2.720 ;
        RECT 13.025 0.905 13.195 1.755 ;
      LAYER met1 ;
        RECT 0.145 0.425 0.315 2.295 ;
        RECT 0.145 0.425 0.980 0.595 ;
        RECT 0.145 2.125 0.980 2.295 ;
        RECT 0.750 0.395 1.040 0.625 ;
        RECT 0.750 2.095 1.040 2.325 ;
        RECT 0.960 1.075 1.250 1.305 ;
        RECT 1.020 1.105 1.695 1.275 ;
        RECT 1.525 0.765 1.695 1.615 ;
        RECT 1.525 0.765 1.820 0.935 ;
        RECT 1.525 1.445 2.550 1.615 ;
        RECT 1.590 0.535 1.880 0.765 ;
        RECT 1.590 1.415 1.880 1.645 ;
        RECT 1.650 0.565 1.820 0.935 ;
        RECT 1.650 0.765 3.335 0.935 ;
        RECT 1.650 1.445 1.820 1.615 ;
        RECT 2.110 0.395 2.400 0.625 ;
        RECT 2.170 0.425 4.225 0.595 ;
        RECT 2.320 1.555 2.610 1.785 ;
        RECT 2.380 1.445 2.550 1.755 ;
        RECT 2.530 1.075 2.820 1.305 ;
        RECT 2.530 2.095 2.820 2.325 ;
        RECT 2.590 1.105 3.045 1.275 ;
        RECT 2.590 2.125 3.045 2.295 ;
        RECT 2.820 1.275 2.875 1.305 ;
        RECT 2.820 2.095 2.875 2.125 ;
        RECT 2.875 1.105 3.045 2.295 ;
        RECT 2.875 2.125 4.485 2.295 ;
        RECT 3.105 0.735 3.395 0.965 ;
        RECT 3.550 0.735 3.840 0.965 ;
        RECT 3.610 0.765 4.800 0.935 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 3.995 0.935 4.285 1.050 ;
        RECT 3.995 1.050 4.285 1.280 ;
        RECT 4.055 1.080 4.225 1.615 ;
        RECT 4.055 1.445 5.835 1.615 ;
        RECT 4.070 0.865 4.215 1.010 ;
        RECT 4.255 2.095 4.545 2.325 ;
        RECT 4.630 0.425 4.800 0.935 ;
        RECT 4.630 0.425 5.835 0.595 ;
        RECT 5.605 0.395 5.895 0.625 ;
        RECT 5.605 0.960 5.895 1.190 ;
        RECT 5.605 2.095 5.895 2.325 ;
        RECT 5.665 0.990 5.835 1.275 ;
        RECT 5.665 1.105 7.440 1.275 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 5.665 1.785 6.295 1.955 ;
        RECT 5.665 2.125 10.550 2.295 ;
        RECT 6.065 1.755 6.355 1.985 ;
        RECT 6.125 1.785 9.235 1.955 ;
        RECT 6.445 0.395 6.735 0.625 ;
        RECT 6.505 0.425 7.545 0.595 ;
        RECT 6.895 0.735 7.185 0.965 ;
        RECT 6.955 0.765 8.065 0.935 ;
        RECT 7.210 1.130 7.500 1.360 ;
        RECT 7.270 1.105 7.440 1.330 ;
        RECT 7.315 0.395 7.605 0.625 ;
        RECT 7.895 0.425 8.065 0.935 ;
        RECT 7.895 0.425 9.550 0.595 ;
        RECT 8.045 1.215 8.335 1.445 ;
        RECT 8.105 1.245 8.275 1.955 ;
        RECT 8.520 1.415 8.810 1.645 ;
        RECT 8.580 1.445 10.075 1.615 ;
        RECT 8.865 0.735 9.155 0.965 ;
        RECT 8.925 0.765 10.075 0.935 ;
        RECT 9.005 1.755 9.295 1.985 ;
        RECT 9.320 0.395 9.610 0.625 ;
        RECT 9.635 1.075 9.925 1.305 ;
        RECT 9.695 1.105 10.760 1.275 ;
        RECT 9.845 0.535 10.135 0.765 ;
        RECT 9.845 1.470 10.135 1.700 ;
        RECT 9.905 0.565 10.075 0.935 ;
        RECT 9.905 1.445 10.075 1.670 ;
        RECT 10.380 1.785 10.550 2.295 ;
        RECT 10.380 1.785 10.760 1.955 ;
        RECT 10.530 1.555 10.820 1.785 ;
        RECT 10.590 1.105 10.760 1.755 ;
        RECT 10.590 1.585 10.760 1.955 ;
        RECT 10.740 0.395 11.030 0.625 ;
        RECT 10.740 2.095 11.030 2.325 ;
        RECT 10.800 0.425 11.355 0.595 ;
        RECT 10.800 2.125 11.230 2.295 ;
        RECT 11.030 2.095 11.060 2.125 ;
        RECT 11.060 1.105 11.230 2.295 ;
        RECT 11.060 1.105 11.355 1.275 ;
        RECT 11.185 0.425 11.355 1.275 ;
        RECT 11.185 1.105 11.700 1.275 ;
        RECT 11.470 1.215 11.760 1.445 ;
        RECT 11.530 1.105 11.700 1.415 ;
        RECT 11.680 0.395 11.970 0.625 ;
        RECT 11.680 2.095 11.970 2.325 ;
        RECT 11.740 0.425 13.195 0.595 ;
        RECT 11.740 2.125 12.820 2.295 ;
        RECT 11.940 0.790 12.230 1.020 ;
        RECT 12.000 0.765 12.170 0.990 ;
        RECT 12.000 0.765 12.560 0.935 ;
        RECT 12.230 0.935 12.330 0.965 ;
        RECT 12.330 0.735 12.620 0.965 ;
        RECT 12.460 1.215 12.750 1.445 ;
        RECT 12.520 1.245 12.690 1.615 ;
        RECT 12.520 1.445 13.195 1.615 ;
        RECT 12.650 1.445 12.820 2.295 ;
        RECT 13.025 0.425 13.195 1.615 ;
  END
END kr_hd__ipdco_2

END LIBRARY
