VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ul12_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN ul12_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.145 3.125 0.315 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.000 0.315 0.955 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 0.650 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.900 ;
    END
  END VNB
END ul12_tap_1

MACRO ul12_fill_1
  CLASS CORE SPACER ;
  FOREIGN ul12_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 0.650 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.900 ;
    END
  END VNB
END ul12_fill_1

MACRO ul12_fill_2
  CLASS CORE SPACER ;
  FOREIGN ul12_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.110 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.900 ;
    END
  END VNB
END ul12_fill_2

MACRO ul12_inv_1
  CLASS CORE ;
  FOREIGN ul12_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.705 0.325 2.035 ;
        RECT 0.145 1.705 0.315 2.635 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.402800 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.385 0.775 1.395 ;
        RECT 0.605 3.365 0.775 3.695 ;
        RECT 0.605 0.385 0.775 3.695 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.175 3.365 0.345 3.695 ;
        RECT 0.175 3.365 0.345 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.385 0.345 1.395 ;
        RECT 0.175 0.000 0.345 1.395 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.900 ;
    END
  END VNB
END ul12_inv_1

MACRO ul12_nand2_1
  CLASS CORE ;
  FOREIGN ul12_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 1.705 1.235 2.035 ;
        RECT 1.065 1.705 1.235 2.635 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.705 0.325 2.035 ;
        RECT 0.145 1.705 0.315 2.635 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.409100 ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.385 1.205 1.395 ;
        RECT 0.605 3.365 0.775 3.695 ;
        RECT 1.035 0.385 1.205 1.535 ;
        RECT 0.605 1.365 1.205 1.535 ;
        RECT 0.605 1.365 0.775 3.695 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.175 3.365 0.345 3.695 ;
        RECT 1.035 3.365 1.205 3.695 ;
        RECT 0.175 3.365 0.345 4.080 ;
        RECT 1.035 3.365 1.205 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.385 0.345 1.395 ;
        RECT 0.175 0.000 0.345 1.395 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.900 ;
    END
  END VNB
END ul12_nand2_1

MACRO ul12_buf_2
  CLASS CORE ;
  FOREIGN ul12_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.295500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.705 0.325 2.035 ;
        RECT 0.145 1.105 0.315 2.975 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.385 1.695 0.715 ;
        RECT 1.525 2.635 1.695 3.645 ;
        RECT 1.525 0.385 1.695 3.645 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 1.035 2.290 1.205 3.640 ;
        RECT 1.955 2.635 2.125 3.645 ;
        RECT 1.035 2.290 1.205 4.080 ;
        RECT 1.955 2.635 2.125 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 1.035 0.385 1.205 0.715 ;
        RECT 1.955 0.385 2.125 0.715 ;
        RECT 1.035 0.000 1.205 0.715 ;
        RECT 1.955 0.000 2.125 0.715 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 2.490 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.900 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.605 0.385 0.775 0.715 ;
      RECT 0.605 2.290 0.775 3.640 ;
      RECT 1.900 1.705 2.070 2.035 ;
    LAYER met1 ;
      RECT 0.575 0.405 0.805 2.600 ;
      RECT 0.575 0.435 2.100 0.665 ;
      RECT 1.870 0.435 2.100 2.015 ;
  END
END ul12_buf_2

MACRO ul12_conb_1
  CLASS CORE ;
  FOREIGN ul12_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.365 0.775 3.695 ;
        RECT 0.155 1.705 0.775 2.035 ;
        RECT 0.605 1.705 0.775 3.695 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.385 0.775 0.715 ;
        RECT 1.055 1.705 1.235 2.035 ;
        RECT 1.065 1.445 1.235 2.635 ;
        RECT 0.605 0.385 0.775 1.535 ;
        RECT 0.605 1.365 1.235 1.535 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 1.035 3.365 1.205 3.695 ;
        RECT 1.035 3.365 1.205 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.385 0.345 0.715 ;
        RECT 0.175 0.000 0.345 0.715 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.900 ;
    END
  END VNB
END ul12_conb_1

MACRO ul12_diode_1
  CLASS CORE ANTENNACELL ;
  FOREIGN ul12_diode_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.403200 ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.540 0.715 1.210 ;
        RECT 0.145 0.560 0.775 2.295 ;
    END
  END DIODE
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.110 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.900 ;
    END
  END VNB
END ul12_diode_1

MACRO ul12_muxfa_1
  CLASS CORE ;
  FOREIGN ul12_muxfa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    ANTENNADIFFAREA 0.654000 ;
    PORT
      LAYER li1 ;
        RECT 6.160 0.435 6.330 1.445 ;
        RECT 7.020 0.435 7.190 1.445 ;
        RECT 1.770 1.705 1.940 2.035 ;
        RECT 6.160 0.255 6.330 1.445 ;
        RECT 7.020 0.255 7.190 1.445 ;
        RECT 6.160 0.255 7.190 0.595 ;
        RECT 1.770 1.705 2.155 3.315 ;
        RECT 1.985 3.145 2.765 3.315 ;
        RECT 6.160 0.435 6.330 3.315 ;
      LAYER met1 ;
        RECT 1.710 3.115 6.390 3.345 ;
        RECT 1.925 3.115 2.215 3.345 ;
        RECT 6.100 3.115 6.390 3.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.425 2.585 1.095 ;
        RECT 0.390 1.705 0.560 2.035 ;
        RECT 0.390 1.785 0.865 2.385 ;
        RECT 2.415 0.425 2.615 2.385 ;
      LAYER met1 ;
        RECT 0.635 2.185 0.925 2.415 ;
        RECT 0.780 2.185 2.500 2.415 ;
        RECT 2.355 2.185 2.645 2.415 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.894600 ;
    PORT
      LAYER li1 ;
        RECT 4.440 0.435 4.610 1.445 ;
        RECT 5.300 0.435 5.470 1.445 ;
        RECT 7.590 0.425 7.760 1.095 ;
        RECT 4.440 0.255 4.610 1.445 ;
        RECT 5.300 0.255 5.470 1.445 ;
        RECT 4.010 0.255 5.470 0.595 ;
      LAYER met1 ;
        RECT 5.145 0.395 5.435 0.625 ;
        RECT 7.530 0.395 7.820 0.625 ;
        RECT 5.145 0.395 7.820 0.625 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.458300 ;
    PORT
      LAYER li1 ;
        RECT 5.730 0.435 5.900 1.445 ;
        RECT 8.070 3.365 8.240 3.695 ;
        RECT 8.775 1.705 8.945 2.035 ;
        RECT 7.325 1.705 7.495 2.035 ;
        RECT 4.010 0.855 4.180 1.525 ;
        RECT 4.870 0.855 5.040 1.525 ;
        RECT 6.590 0.855 6.760 1.525 ;
        RECT 5.730 0.435 5.900 2.755 ;
        RECT 7.325 1.705 7.495 2.975 ;
        RECT 7.335 2.805 8.935 2.975 ;
        RECT 8.070 2.805 8.240 3.695 ;
        RECT 8.775 1.705 8.945 2.975 ;
      LAYER met1 ;
        RECT 3.950 0.835 6.820 1.065 ;
        RECT 3.950 0.835 4.240 1.065 ;
        RECT 4.810 0.835 5.100 1.065 ;
        RECT 5.670 0.835 5.960 1.065 ;
        RECT 6.530 0.835 6.820 1.065 ;
        RECT 5.670 2.555 7.555 2.785 ;
        RECT 5.670 2.555 5.960 2.785 ;
        RECT 7.265 2.555 7.555 2.785 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 8.070 0.425 8.240 1.095 ;
        RECT 10.885 3.365 11.055 3.695 ;
        RECT 10.065 1.705 10.235 2.035 ;
        RECT 10.885 0.465 11.355 3.695 ;
        RECT 10.065 1.705 10.235 2.635 ;
        RECT 10.065 2.465 11.055 2.635 ;
      LAYER met1 ;
        RECT 8.010 0.435 11.115 0.665 ;
        RECT 8.010 0.435 8.300 0.665 ;
        RECT 10.825 0.435 11.115 0.665 ;
    END
  END SUM
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 11.500 4.165 ;
        RECT 0.605 3.365 0.775 3.695 ;
        RECT 3.490 3.365 3.660 3.695 ;
        RECT 7.590 3.365 7.760 3.695 ;
        RECT 10.330 3.365 10.500 3.695 ;
        RECT 0.605 3.365 0.775 4.080 ;
        RECT 3.490 3.365 3.660 4.080 ;
        RECT 7.590 3.365 7.760 4.080 ;
        RECT 10.330 3.365 10.500 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 11.500 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 11.500 0.085 ;
        RECT 0.605 0.385 0.775 1.395 ;
        RECT 3.490 0.435 3.660 1.445 ;
        RECT 8.990 0.435 9.160 1.445 ;
        RECT 9.850 0.435 10.020 1.445 ;
        RECT 0.605 0.000 0.775 1.395 ;
        RECT 3.490 0.000 3.660 1.445 ;
        RECT 8.990 0.000 9.160 1.445 ;
        RECT 9.850 0.000 10.020 1.445 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 11.690 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.500 1.900 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.175 0.385 0.345 1.395 ;
      RECT 1.035 0.385 1.205 1.395 ;
      RECT 1.555 0.425 1.725 1.095 ;
      RECT 1.985 0.425 2.155 1.095 ;
      RECT 2.935 0.435 3.105 1.445 ;
      RECT 8.560 0.435 8.730 1.445 ;
      RECT 9.420 0.435 9.590 1.445 ;
      RECT 10.330 0.435 10.500 1.445 ;
      RECT 0.175 3.365 0.345 3.695 ;
      RECT 1.035 3.365 1.205 3.695 ;
      RECT 2.935 3.365 3.105 3.695 ;
      RECT 4.010 3.365 4.180 3.695 ;
      RECT 7.020 3.365 7.190 3.695 ;
      RECT 9.850 3.365 10.020 3.695 ;
      RECT 3.275 1.705 3.445 2.035 ;
      RECT 4.655 1.705 4.825 2.035 ;
      RECT 6.805 1.705 6.975 2.035 ;
      RECT 8.285 1.705 8.455 2.035 ;
      RECT 3.795 1.705 3.965 2.035 ;
      RECT 7.805 1.705 7.975 2.035 ;
      RECT 10.545 1.705 10.715 2.035 ;
      RECT 1.035 0.385 1.205 3.695 ;
      RECT 1.035 1.705 1.420 2.035 ;
      RECT 1.985 0.425 2.155 1.435 ;
      RECT 4.655 1.705 4.825 2.975 ;
      RECT 4.010 2.805 4.825 2.975 ;
      RECT 4.010 2.805 4.180 3.695 ;
      RECT 2.935 0.435 3.105 3.695 ;
      RECT 3.795 1.705 3.965 2.385 ;
      RECT 6.805 1.705 6.975 2.385 ;
      RECT 7.805 1.705 7.975 2.385 ;
    LAYER met1 ;
      RECT 0.145 0.405 0.375 0.695 ;
      RECT 0.145 3.385 0.375 3.675 ;
      RECT 0.145 0.550 0.375 3.530 ;
      RECT 1.495 0.435 1.785 0.665 ;
      RECT 0.260 0.435 1.640 0.665 ;
      RECT 1.925 1.235 2.215 1.465 ;
      RECT 1.925 1.235 8.515 1.465 ;
      RECT 3.245 1.725 3.475 2.015 ;
      RECT 3.245 1.350 3.475 1.870 ;
      RECT 4.625 1.725 4.855 2.015 ;
      RECT 4.625 1.350 4.855 1.870 ;
      RECT 8.255 1.725 8.485 2.015 ;
      RECT 8.255 1.350 8.485 1.870 ;
      RECT 2.875 2.185 7.035 2.415 ;
      RECT 2.875 2.185 3.165 2.415 ;
      RECT 3.735 2.185 4.025 2.415 ;
      RECT 6.745 2.185 7.035 2.415 ;
      RECT 8.500 0.835 9.650 1.065 ;
      RECT 8.500 0.835 8.790 1.065 ;
      RECT 9.360 0.835 9.650 1.065 ;
      RECT 9.220 0.950 9.360 3.530 ;
      RECT 7.745 2.185 9.435 2.415 ;
      RECT 7.745 2.185 8.035 2.415 ;
      RECT 6.960 3.415 9.435 3.645 ;
      RECT 6.960 3.415 7.250 3.645 ;
      RECT 10.270 1.235 10.560 1.465 ;
      RECT 10.515 1.725 10.745 2.015 ;
      RECT 9.790 3.415 10.080 3.645 ;
      RECT 10.270 1.235 10.775 1.465 ;
      RECT 9.790 3.415 10.775 3.645 ;
      RECT 10.560 1.350 10.700 3.530 ;
      RECT 0.975 2.775 1.265 3.005 ;
      RECT 0.975 2.745 1.265 3.035 ;
  END
END ul12_muxfa_1

END LIBRARY
