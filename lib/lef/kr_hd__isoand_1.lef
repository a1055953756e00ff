VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kr_hd__isoand_1
  CLASS CORE ;
  FOREIGN kr_hd__isoand_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.305 1.245 0.635 1.415 ;
    END
  END A
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.185 1.075 1.515 1.245 ;
    END
  END SLEEP_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 2.050 1.680 2.380 ;
        RECT 1.510 2.125 1.680 2.295 ;
        RECT 1.535 0.415 1.705 0.745 ;
        RECT 1.535 0.565 1.705 0.735 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.175 0.000 0.345 0.745 ;
        RECT 0.175 2.090 0.345 2.720 ;
        RECT 0.595 0.415 0.765 0.745 ;
        RECT 0.595 2.090 0.765 2.420 ;
        RECT 0.595 2.125 0.765 2.295 ;
        RECT 1.015 0.415 1.185 0.745 ;
        RECT 1.015 0.565 1.185 0.735 ;
        RECT 1.015 1.670 1.185 1.840 ;
        RECT 1.015 1.670 1.915 1.840 ;
        RECT 1.040 2.090 1.210 2.720 ;
        RECT 1.665 1.330 1.995 1.500 ;
        RECT 1.665 1.500 1.745 1.670 ;
        RECT 1.745 1.330 1.915 1.840 ;
        RECT 1.955 0.000 2.125 0.745 ;
        RECT 1.955 2.050 2.125 2.720 ;
      LAYER met1 ;
        RECT 0.535 2.095 0.825 2.325 ;
        RECT 0.595 2.125 1.185 2.295 ;
        RECT 0.955 0.535 1.245 0.765 ;
        RECT 0.955 1.640 1.245 1.870 ;
        RECT 1.015 0.565 1.185 2.295 ;
        RECT 1.015 1.670 1.185 1.840 ;
        RECT 1.450 2.095 1.740 2.325 ;
        RECT 1.475 0.535 1.765 0.765 ;
        RECT 1.510 2.125 1.705 2.295 ;
        RECT 1.535 0.565 1.705 2.295 ;
  END
END kr_hd__isoand_1

END LIBRARY
