VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__isoor_1
  CLASS CORE ;
  FOREIGN kr_hd__isoor_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.255 1.245 1.585 1.415 ;
        RECT 1.335 1.245 1.980 1.415 ;
        RECT 1.810 1.160 1.980 1.415 ;
        RECT 1.810 1.160 2.400 1.330 ;
        RECT 2.230 0.990 2.400 1.330 ;
        RECT 2.230 0.990 2.820 1.160 ;
        RECT 2.570 0.990 2.900 1.160 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.315 1.330 0.645 1.500 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.915 2.125 2.085 2.295 ;
        RECT 1.915 2.125 2.190 2.295 ;
        RECT 2.020 0.415 2.190 0.745 ;
        RECT 2.020 0.425 2.190 0.595 ;
        RECT 2.020 2.050 2.190 2.380 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.185 0.000 0.355 0.630 ;
        RECT 0.185 1.670 0.355 2.265 ;
        RECT 0.185 1.670 1.245 1.840 ;
        RECT 0.185 2.050 0.355 2.380 ;
        RECT 0.605 0.300 0.775 0.630 ;
        RECT 0.605 0.395 1.295 0.565 ;
        RECT 0.605 0.425 0.775 0.595 ;
        RECT 0.605 2.050 0.775 2.380 ;
        RECT 0.605 2.095 0.775 2.265 ;
        RECT 1.075 1.670 1.245 2.265 ;
        RECT 1.075 1.670 1.980 1.840 ;
        RECT 1.075 2.050 1.245 2.380 ;
        RECT 1.125 0.300 1.295 0.630 ;
        RECT 1.125 0.425 1.400 0.595 ;
        RECT 1.230 0.425 1.400 0.990 ;
        RECT 1.230 0.820 1.860 0.990 ;
        RECT 1.570 0.000 1.740 0.630 ;
        RECT 1.570 2.050 1.740 2.720 ;
        RECT 1.690 0.820 1.860 0.990 ;
        RECT 1.810 1.670 1.980 1.840 ;
        RECT 2.150 1.500 2.480 1.670 ;
        RECT 2.230 1.500 2.820 1.670 ;
        RECT 2.440 2.050 2.610 2.720 ;
        RECT 2.650 1.330 2.820 1.500 ;
        RECT 2.650 1.330 2.820 1.670 ;
        RECT 2.860 2.050 3.030 2.380 ;
        RECT 2.860 2.125 3.030 2.295 ;
      LAYER met1 ;
        RECT 0.500 0.425 0.670 1.955 ;
        RECT 0.500 0.425 0.775 0.595 ;
        RECT 0.500 1.785 0.775 1.955 ;
        RECT 0.545 0.395 0.835 0.625 ;
        RECT 0.545 1.955 0.605 2.065 ;
        RECT 0.545 2.065 0.835 2.295 ;
        RECT 0.605 1.785 0.775 2.265 ;
        RECT 0.815 0.765 0.985 1.615 ;
        RECT 0.815 0.765 1.400 0.935 ;
        RECT 0.815 1.445 1.295 1.615 ;
        RECT 1.125 1.445 1.295 2.295 ;
        RECT 1.125 2.125 2.085 2.295 ;
        RECT 1.230 0.425 1.400 0.935 ;
        RECT 1.230 0.425 2.190 0.595 ;
        RECT 1.630 0.790 1.920 1.020 ;
        RECT 1.690 0.765 1.860 0.990 ;
        RECT 1.690 0.765 2.820 0.935 ;
        RECT 1.750 1.640 2.040 1.870 ;
        RECT 1.810 1.670 1.980 1.955 ;
        RECT 1.810 1.785 2.505 1.955 ;
        RECT 1.855 2.095 2.145 2.325 ;
        RECT 1.960 0.395 2.250 0.625 ;
        RECT 2.335 1.785 2.505 2.295 ;
        RECT 2.335 2.125 3.030 2.295 ;
        RECT 2.590 1.300 2.880 1.530 ;
        RECT 2.650 0.765 2.820 1.500 ;
        RECT 2.800 2.095 3.090 2.325 ;
  END
END kr_hd__isoor_1

END LIBRARY
