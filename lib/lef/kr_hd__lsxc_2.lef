VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__lsxc_2
  CLASS CORE ;
  FOREIGN kr_hd__lsxc_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.220 1.075 5.550 1.245 ;
        RECT 5.300 1.075 6.145 1.245 ;
        RECT 5.975 0.765 6.145 0.935 ;
        RECT 5.975 0.765 6.145 1.245 ;
        RECT 8.395 1.245 8.725 1.415 ;
        RECT 8.475 1.245 9.485 1.415 ;
        RECT 8.915 1.245 9.085 1.415 ;
        RECT 9.235 1.080 9.565 1.250 ;
        RECT 9.315 1.080 9.485 1.415 ;
        RECT 9.315 1.160 9.945 1.330 ;
        RECT 9.735 1.160 10.065 1.330 ;
    END
  END A
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.685 0.405 5.255 0.725 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.500 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.175 2.910 ;
        RECT 0.635 2.265 7.225 3.105 ;
        RECT 6.685 1.305 11.690 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.735 0.415 10.905 0.745 ;
        RECT 10.735 0.425 10.905 0.595 ;
        RECT 10.735 1.630 10.905 2.300 ;
        RECT 10.735 1.660 10.905 1.830 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.500 0.085 ;
        RECT 0.000 2.635 11.500 2.805 ;
        RECT 2.745 0.400 2.915 0.730 ;
        RECT 2.745 0.480 2.915 0.650 ;
        RECT 3.345 0.400 3.515 0.730 ;
        RECT 3.345 0.480 3.515 0.650 ;
        RECT 3.765 0.400 3.935 0.730 ;
        RECT 3.765 0.480 3.935 1.585 ;
        RECT 3.765 1.080 3.935 1.250 ;
        RECT 3.765 1.415 6.755 1.585 ;
        RECT 4.185 0.400 4.355 0.730 ;
        RECT 4.185 0.480 4.355 0.650 ;
        RECT 4.605 0.400 4.775 0.730 ;
        RECT 4.605 0.480 4.775 1.075 ;
        RECT 4.605 0.905 4.775 1.075 ;
        RECT 5.025 0.400 5.195 0.730 ;
        RECT 5.025 0.480 5.195 0.650 ;
        RECT 6.575 1.075 6.905 1.245 ;
        RECT 6.575 1.245 6.585 1.415 ;
        RECT 6.585 1.075 6.755 1.585 ;
        RECT 6.585 1.075 7.705 1.245 ;
        RECT 6.905 0.000 7.075 0.745 ;
        RECT 6.905 2.090 7.075 2.420 ;
        RECT 6.905 2.125 7.075 2.295 ;
        RECT 7.035 1.585 7.365 1.755 ;
        RECT 7.115 1.585 7.285 1.840 ;
        RECT 7.115 1.670 7.285 1.840 ;
        RECT 7.325 0.415 7.495 0.745 ;
        RECT 7.325 0.425 7.495 0.595 ;
        RECT 7.325 2.090 7.495 2.420 ;
        RECT 7.455 1.075 7.785 1.245 ;
        RECT 7.535 1.075 8.175 1.245 ;
        RECT 7.745 0.000 7.915 0.745 ;
        RECT 8.005 0.905 8.175 1.245 ;
        RECT 8.005 0.905 8.305 1.075 ;
        RECT 8.005 2.090 8.175 2.720 ;
        RECT 8.135 0.565 8.305 1.075 ;
        RECT 8.135 0.565 8.435 0.735 ;
        RECT 8.265 0.415 8.435 0.745 ;
        RECT 8.370 2.125 8.540 2.295 ;
        RECT 8.370 2.125 8.645 2.295 ;
        RECT 8.475 1.670 8.645 2.295 ;
        RECT 8.475 1.670 9.085 1.840 ;
        RECT 8.915 0.000 9.085 0.745 ;
        RECT 8.915 1.660 9.085 1.840 ;
        RECT 8.915 1.660 9.485 1.830 ;
        RECT 8.915 2.090 9.085 2.420 ;
        RECT 9.275 1.660 9.605 1.830 ;
        RECT 9.315 1.585 9.485 1.755 ;
        RECT 9.315 1.585 9.485 1.830 ;
        RECT 9.565 0.415 9.735 0.745 ;
        RECT 9.565 0.565 9.945 0.735 ;
        RECT 9.565 2.090 9.735 2.420 ;
        RECT 9.565 2.125 9.735 2.295 ;
        RECT 9.735 0.735 9.775 0.745 ;
        RECT 9.775 0.565 9.945 0.935 ;
        RECT 9.775 0.765 9.945 0.935 ;
        RECT 10.150 0.000 10.320 0.745 ;
        RECT 10.315 1.630 10.485 2.720 ;
        RECT 10.420 0.905 10.590 1.075 ;
        RECT 10.420 0.905 10.590 1.250 ;
        RECT 10.420 1.080 10.695 1.250 ;
        RECT 10.445 1.080 10.775 1.250 ;
        RECT 11.155 0.000 11.325 0.745 ;
        RECT 11.155 1.630 11.325 2.720 ;
      LAYER met1 ;
        RECT 2.685 0.435 5.255 0.695 ;
        RECT 2.685 0.450 2.975 0.680 ;
        RECT 2.970 0.435 3.290 0.695 ;
        RECT 3.285 0.450 3.575 0.680 ;
        RECT 3.705 1.050 3.995 1.280 ;
        RECT 3.765 1.080 3.935 1.275 ;
        RECT 3.765 1.105 4.775 1.275 ;
        RECT 4.125 0.450 4.415 0.680 ;
        RECT 4.545 0.875 4.835 1.105 ;
        RECT 4.605 0.905 4.775 1.275 ;
        RECT 4.965 0.450 5.255 0.680 ;
        RECT 5.915 0.735 6.205 0.965 ;
        RECT 5.975 0.765 9.085 0.935 ;
        RECT 6.845 2.095 7.135 2.325 ;
        RECT 6.905 2.125 8.540 2.295 ;
        RECT 7.055 1.640 7.345 1.870 ;
        RECT 7.115 1.670 7.285 1.955 ;
        RECT 7.115 1.785 9.085 1.955 ;
        RECT 7.265 0.395 7.555 0.625 ;
        RECT 7.325 0.425 9.485 0.595 ;
        RECT 8.310 2.095 8.600 2.325 ;
        RECT 8.855 1.215 9.145 1.445 ;
        RECT 8.915 0.765 9.085 1.415 ;
        RECT 8.915 1.785 9.085 2.295 ;
        RECT 8.915 2.125 9.735 2.295 ;
        RECT 9.255 1.555 9.545 1.785 ;
        RECT 9.315 0.425 9.485 1.755 ;
        RECT 9.505 2.095 9.795 2.325 ;
        RECT 9.565 2.125 10.485 2.295 ;
        RECT 9.715 0.735 10.005 0.965 ;
        RECT 9.775 0.765 10.590 0.935 ;
        RECT 10.315 1.105 10.485 2.295 ;
        RECT 10.315 1.105 10.590 1.275 ;
        RECT 10.360 0.875 10.650 1.105 ;
        RECT 10.420 0.765 10.590 1.075 ;
        RECT 10.420 0.905 10.590 1.275 ;
        RECT 10.675 0.395 10.965 0.625 ;
        RECT 10.675 1.630 10.965 1.860 ;
        RECT 10.735 0.425 11.220 0.595 ;
        RECT 10.735 1.445 10.905 1.830 ;
        RECT 10.735 1.445 11.220 1.615 ;
        RECT 10.905 1.615 10.965 1.630 ;
        RECT 10.965 0.595 11.050 0.625 ;
        RECT 11.050 0.425 11.220 1.615 ;
      LAYER met2 ;
        RECT 3.000 0.405 3.260 0.725 ;
  END
END kr_hd__lsxc_2

END LIBRARY
