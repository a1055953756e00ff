VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__lscm_1
  CLASS CORE ;
  FOREIGN kr_hd__lscm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.090 1.160 3.420 1.330 ;
        RECT 3.170 1.160 3.760 1.330 ;
        RECT 3.510 1.660 3.840 1.830 ;
        RECT 3.590 1.160 3.760 1.830 ;
        RECT 3.590 1.660 3.760 1.830 ;
        RECT 9.505 1.075 9.835 1.245 ;
        RECT 9.585 1.075 10.435 1.245 ;
        RECT 10.265 1.075 10.435 1.955 ;
        RECT 10.265 1.785 10.435 1.955 ;
    END
  END A
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 6.970 0.405 9.540 0.725 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.460 2.910 ;
        RECT 4.920 2.265 11.510 3.105 ;
        RECT 10.970 1.305 12.610 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.420 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.780 0.565 1.950 1.955 ;
        RECT 1.780 0.565 2.290 0.735 ;
        RECT 1.780 1.785 1.950 1.955 ;
        RECT 1.950 0.735 2.120 0.745 ;
        RECT 2.120 0.415 2.290 0.745 ;
        RECT 2.540 1.630 2.710 2.300 ;
        RECT 2.540 1.785 2.710 1.955 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.420 0.085 ;
        RECT 0.000 2.635 12.420 2.805 ;
        RECT 0.145 0.820 0.315 1.670 ;
        RECT 0.145 0.820 1.095 0.990 ;
        RECT 0.145 1.500 0.775 1.670 ;
        RECT 0.145 1.840 0.315 2.010 ;
        RECT 0.145 1.840 0.315 2.265 ;
        RECT 0.145 2.095 0.525 2.265 ;
        RECT 0.315 2.090 0.355 2.095 ;
        RECT 0.355 2.090 0.525 2.420 ;
        RECT 0.560 1.160 0.890 1.330 ;
        RECT 0.605 1.160 0.775 1.330 ;
        RECT 0.605 1.500 0.775 1.925 ;
        RECT 0.605 1.755 0.775 1.925 ;
        RECT 0.925 0.765 1.095 0.935 ;
        RECT 0.925 0.765 1.095 0.990 ;
        RECT 0.925 2.090 1.095 2.720 ;
        RECT 1.350 2.125 1.520 2.295 ;
        RECT 1.350 2.125 1.665 2.295 ;
        RECT 1.495 2.090 1.665 2.420 ;
        RECT 2.090 2.090 2.260 2.720 ;
        RECT 2.250 1.080 2.580 1.250 ;
        RECT 2.330 1.080 2.500 1.250 ;
        RECT 2.540 0.000 2.710 0.745 ;
        RECT 2.960 0.415 3.130 0.745 ;
        RECT 2.960 0.565 3.130 0.735 ;
        RECT 2.960 1.500 3.130 1.670 ;
        RECT 2.960 1.500 3.130 2.180 ;
        RECT 2.960 2.010 3.550 2.180 ;
        RECT 3.380 0.000 3.550 0.745 ;
        RECT 3.380 2.010 3.550 2.265 ;
        RECT 3.380 2.095 3.970 2.265 ;
        RECT 3.800 0.415 3.970 0.745 ;
        RECT 3.800 0.565 4.455 0.735 ;
        RECT 3.800 2.090 3.970 2.420 ;
        RECT 3.800 2.125 4.605 2.295 ;
        RECT 4.285 0.565 4.455 0.935 ;
        RECT 4.285 0.765 4.455 0.935 ;
        RECT 4.355 1.585 4.685 1.755 ;
        RECT 4.435 1.445 4.605 1.615 ;
        RECT 4.435 1.445 4.605 1.755 ;
        RECT 4.435 2.125 4.605 2.295 ;
        RECT 5.070 0.000 5.240 0.745 ;
        RECT 5.070 2.090 5.240 2.720 ;
        RECT 5.200 1.160 5.530 1.330 ;
        RECT 5.280 1.160 5.450 1.330 ;
        RECT 5.490 0.415 5.660 0.745 ;
        RECT 5.490 0.425 5.660 0.595 ;
        RECT 5.910 0.000 6.080 0.745 ;
        RECT 6.585 0.905 6.755 1.075 ;
        RECT 6.585 0.905 7.200 1.075 ;
        RECT 7.030 0.400 7.200 0.730 ;
        RECT 7.030 0.480 7.200 0.650 ;
        RECT 7.030 0.905 7.200 2.295 ;
        RECT 7.030 2.125 7.200 2.295 ;
        RECT 7.630 0.400 7.800 0.730 ;
        RECT 7.630 0.480 7.800 0.650 ;
        RECT 7.630 1.445 7.800 1.615 ;
        RECT 7.630 1.445 7.800 2.295 ;
        RECT 7.630 2.125 7.800 2.295 ;
        RECT 8.050 0.400 8.220 0.730 ;
        RECT 8.050 0.480 8.220 1.615 ;
        RECT 8.050 1.445 8.220 1.615 ;
        RECT 8.470 0.400 8.640 0.730 ;
        RECT 8.470 0.480 8.640 0.650 ;
        RECT 8.890 0.400 9.060 0.730 ;
        RECT 8.890 0.480 9.060 2.295 ;
        RECT 8.890 2.125 9.060 2.295 ;
        RECT 9.310 0.400 9.480 0.730 ;
        RECT 9.310 0.480 9.480 0.650 ;
      LAYER met1 ;
        RECT 0.085 1.810 0.375 2.040 ;
        RECT 0.145 1.105 0.315 2.010 ;
        RECT 0.145 1.105 0.775 1.275 ;
        RECT 0.545 1.130 0.835 1.360 ;
        RECT 0.545 1.725 0.835 1.955 ;
        RECT 0.605 1.105 0.775 1.330 ;
        RECT 0.605 1.105 2.105 1.275 ;
        RECT 0.605 1.755 0.775 1.955 ;
        RECT 0.605 1.785 1.095 1.955 ;
        RECT 0.865 0.735 1.155 0.965 ;
        RECT 0.925 0.765 2.500 0.935 ;
        RECT 0.925 1.785 1.095 2.295 ;
        RECT 0.925 2.125 1.520 2.295 ;
        RECT 1.290 2.095 1.580 2.325 ;
        RECT 1.720 1.755 2.010 1.985 ;
        RECT 1.780 1.785 2.710 1.955 ;
        RECT 1.935 1.105 2.105 1.615 ;
        RECT 1.935 1.445 3.130 1.615 ;
        RECT 2.270 0.935 2.330 1.050 ;
        RECT 2.270 1.050 2.560 1.280 ;
        RECT 2.330 0.765 2.500 1.250 ;
        RECT 2.330 0.765 3.130 0.935 ;
        RECT 2.330 1.105 4.605 1.275 ;
        RECT 2.480 1.755 2.770 1.985 ;
        RECT 2.500 0.935 2.560 1.050 ;
        RECT 2.900 0.535 3.190 0.765 ;
        RECT 2.900 1.470 3.190 1.700 ;
        RECT 2.960 0.565 3.130 0.935 ;
        RECT 2.960 1.445 3.130 1.670 ;
        RECT 3.530 1.630 3.820 1.860 ;
        RECT 3.590 1.660 3.760 1.955 ;
        RECT 3.590 1.785 10.435 1.955 ;
        RECT 4.225 0.735 4.515 0.965 ;
        RECT 4.285 0.765 5.345 0.935 ;
        RECT 4.375 1.275 4.435 1.415 ;
        RECT 4.375 1.415 4.665 1.645 ;
        RECT 4.375 2.095 4.665 2.325 ;
        RECT 4.435 1.105 4.605 1.615 ;
        RECT 4.435 2.125 7.200 2.295 ;
        RECT 5.175 0.765 5.345 1.275 ;
        RECT 5.175 1.105 5.450 1.275 ;
        RECT 5.220 1.130 5.510 1.360 ;
        RECT 5.280 1.105 5.450 1.330 ;
        RECT 5.280 1.105 6.295 1.275 ;
        RECT 5.430 0.395 5.720 0.625 ;
        RECT 5.490 0.425 6.080 0.595 ;
        RECT 5.910 0.425 6.080 0.935 ;
        RECT 5.910 0.765 6.755 0.935 ;
        RECT 6.125 1.105 6.295 1.615 ;
        RECT 6.125 1.445 8.220 1.615 ;
        RECT 6.525 0.875 6.815 1.105 ;
        RECT 6.585 0.765 6.755 1.075 ;
        RECT 6.970 0.435 9.540 0.695 ;
        RECT 6.970 0.450 7.260 0.680 ;
        RECT 6.970 2.095 7.260 2.325 ;
        RECT 7.255 0.435 7.575 0.695 ;
        RECT 7.570 0.450 7.860 0.680 ;
        RECT 7.570 1.415 7.860 1.645 ;
        RECT 7.570 2.095 7.860 2.325 ;
        RECT 7.630 1.445 7.800 1.615 ;
        RECT 7.630 2.125 9.060 2.295 ;
        RECT 7.860 1.415 7.990 1.445 ;
        RECT 7.860 1.615 7.990 1.645 ;
        RECT 7.990 1.415 8.280 1.645 ;
        RECT 8.410 0.450 8.700 0.680 ;
        RECT 8.830 2.095 9.120 2.325 ;
        RECT 9.250 0.450 9.540 0.680 ;
        RECT 10.205 1.755 10.495 1.985 ;
      LAYER met2 ;
        RECT 7.285 0.405 7.545 0.725 ;
  END
END kr_hd__lscm_1

END LIBRARY
