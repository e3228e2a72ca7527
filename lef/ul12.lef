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
    ANTENNAGATEAREA 0.330000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.705 0.325 2.035 ;
        RECT 0.145 1.105 0.315 2.975 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.385 1.695 1.395 ;
        RECT 1.525 3.365 1.695 3.695 ;
        RECT 1.525 0.385 1.695 3.695 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 1.035 2.685 1.205 3.695 ;
        RECT 1.955 3.365 2.125 3.695 ;
        RECT 1.035 2.685 1.205 4.080 ;
        RECT 1.955 3.365 2.125 4.080 ;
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
        RECT 1.035 0.385 1.205 1.395 ;
        RECT 1.955 0.385 2.125 1.395 ;
        RECT 1.035 0.000 1.205 1.395 ;
        RECT 1.955 0.000 2.125 1.395 ;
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
      RECT 0.605 0.385 0.775 1.395 ;
      RECT 0.605 2.685 0.775 3.695 ;
      RECT 1.900 1.705 2.070 2.035 ;
    LAYER met1 ;
      RECT 0.575 1.085 0.805 2.995 ;
      RECT 0.575 1.115 2.100 1.345 ;
      RECT 1.870 1.115 2.100 2.015 ;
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
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    ANTENNADIFFAREA 0.163800 ;
    PORT
      LAYER li1 ;
        RECT 4.780 0.385 4.950 0.715 ;
        RECT 1.770 1.705 1.940 2.035 ;
        RECT 1.770 1.705 2.155 3.315 ;
        RECT 1.770 2.805 4.950 2.975 ;
        RECT 4.780 0.385 4.950 2.975 ;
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
    ANTENNADIFFAREA 0.717000 ;
    PORT
      LAYER li1 ;
        RECT 5.825 0.435 5.995 1.445 ;
        RECT 6.685 0.435 6.855 1.445 ;
        RECT 5.825 0.255 5.995 1.445 ;
        RECT 6.685 0.255 6.855 1.445 ;
        RECT 5.825 0.255 6.855 0.595 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.834600 ;
    PORT
      LAYER li1 ;
        RECT 5.395 0.435 5.565 1.445 ;
        RECT 7.655 3.365 7.825 3.695 ;
        RECT 8.820 1.705 8.990 2.035 ;
        RECT 6.255 0.855 6.425 1.525 ;
        RECT 6.255 0.855 6.425 2.975 ;
        RECT 6.255 2.805 8.990 2.975 ;
        RECT 8.820 1.705 8.990 2.975 ;
        RECT 7.655 2.805 7.825 3.695 ;
      LAYER met1 ;
        RECT 5.335 0.835 5.625 1.065 ;
        RECT 6.195 0.835 6.485 1.065 ;
        RECT 5.335 0.835 6.485 1.065 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 7.175 0.425 7.345 1.095 ;
        RECT 10.500 3.365 10.670 3.695 ;
        RECT 9.300 1.705 9.470 2.035 ;
        RECT 10.500 0.465 10.895 3.695 ;
        RECT 9.300 1.705 9.470 2.635 ;
        RECT 9.300 2.465 10.670 2.635 ;
      LAYER met1 ;
        RECT 7.115 0.435 7.405 0.665 ;
        RECT 7.115 0.435 10.730 0.665 ;
        RECT 10.440 0.435 10.730 0.665 ;
    END
  END SUM
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 11.040 4.165 ;
        RECT 0.605 3.365 0.775 3.695 ;
        RECT 4.225 3.365 4.395 3.695 ;
        RECT 8.175 3.365 8.345 3.695 ;
        RECT 9.945 3.365 10.115 3.695 ;
        RECT 0.605 3.365 0.775 4.080 ;
        RECT 4.225 3.365 4.395 4.080 ;
        RECT 8.175 3.365 8.345 4.080 ;
        RECT 9.945 3.365 10.115 4.080 ;
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 11.040 0.085 ;
        RECT 0.605 0.385 0.775 1.395 ;
        RECT 3.365 0.435 3.535 1.445 ;
        RECT 4.225 0.435 4.395 1.445 ;
        RECT 8.175 0.435 8.345 1.445 ;
        RECT 9.035 0.435 9.205 1.445 ;
        RECT 9.945 0.435 10.115 1.445 ;
        RECT 0.605 0.000 0.775 1.395 ;
        RECT 3.365 0.000 3.535 1.445 ;
        RECT 4.225 0.000 4.395 1.445 ;
        RECT 8.175 0.000 8.345 1.445 ;
        RECT 9.035 0.000 9.205 1.445 ;
        RECT 9.945 0.000 10.115 1.445 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 11.230 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.900 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.175 0.385 0.345 1.395 ;
      RECT 1.035 0.385 1.205 1.395 ;
      RECT 1.555 0.425 1.725 1.095 ;
      RECT 1.985 0.425 2.155 1.095 ;
      RECT 2.935 0.435 3.105 1.445 ;
      RECT 3.795 0.435 3.965 1.445 ;
      RECT 7.655 0.425 7.825 1.095 ;
      RECT 8.605 0.435 8.775 1.445 ;
      RECT 9.515 0.435 9.685 1.445 ;
      RECT 0.175 3.365 0.345 3.695 ;
      RECT 1.035 3.365 1.205 3.695 ;
      RECT 3.795 3.365 3.965 3.695 ;
      RECT 4.780 3.365 4.950 3.695 ;
      RECT 8.605 3.365 8.775 3.695 ;
      RECT 9.515 3.365 9.685 3.695 ;
      RECT 3.150 1.705 3.320 2.035 ;
      RECT 5.120 1.705 5.290 2.035 ;
      RECT 5.610 1.705 5.780 2.035 ;
      RECT 6.960 1.705 7.130 2.035 ;
      RECT 7.440 1.705 7.610 2.035 ;
      RECT 4.440 1.705 4.610 2.035 ;
      RECT 7.960 1.705 8.130 2.035 ;
      RECT 10.160 1.705 10.330 2.035 ;
      RECT 1.035 0.385 1.205 3.695 ;
      RECT 1.035 1.705 1.420 2.035 ;
      RECT 1.985 0.425 2.155 1.435 ;
      RECT 4.780 3.145 4.950 3.695 ;
      RECT 4.780 3.145 5.780 3.315 ;
      RECT 5.610 1.705 5.780 3.315 ;
      RECT 3.795 0.435 3.965 2.385 ;
      RECT 4.440 1.705 4.610 2.385 ;
      RECT 5.120 1.705 5.290 2.385 ;
      RECT 6.960 1.705 7.130 2.385 ;
    LAYER met1 ;
      RECT 0.145 0.405 0.375 0.695 ;
      RECT 0.145 3.385 0.375 3.675 ;
      RECT 0.145 0.550 0.375 3.530 ;
      RECT 1.495 0.435 1.785 0.665 ;
      RECT 0.260 0.435 1.640 0.665 ;
      RECT 1.925 1.235 2.215 1.465 ;
      RECT 1.925 1.235 7.670 1.465 ;
      RECT 3.120 1.725 3.350 2.015 ;
      RECT 3.120 1.350 3.350 1.870 ;
      RECT 5.580 1.725 5.810 2.015 ;
      RECT 5.580 1.350 5.810 1.870 ;
      RECT 7.410 1.725 7.640 2.015 ;
      RECT 7.410 1.350 7.640 1.870 ;
      RECT 2.875 0.835 3.165 1.065 ;
      RECT 3.735 0.835 4.025 1.065 ;
      RECT 2.875 0.835 4.025 1.065 ;
      RECT 3.735 2.185 4.025 2.415 ;
      RECT 3.765 3.385 3.995 3.675 ;
      RECT 3.810 2.300 3.950 3.530 ;
      RECT 3.735 2.185 7.190 2.415 ;
      RECT 4.380 2.185 4.670 2.415 ;
      RECT 5.060 2.185 5.350 2.415 ;
      RECT 6.900 2.185 7.190 2.415 ;
      RECT 7.595 0.835 7.885 1.065 ;
      RECT 8.545 0.835 8.835 1.065 ;
      RECT 7.595 0.835 8.835 1.065 ;
      RECT 7.930 1.725 8.160 2.015 ;
      RECT 8.545 3.415 8.835 3.645 ;
      RECT 7.975 0.950 8.115 3.530 ;
      RECT 7.900 3.415 8.835 3.645 ;
      RECT 9.455 1.235 9.745 1.465 ;
      RECT 10.130 1.725 10.360 2.015 ;
      RECT 9.455 3.415 9.745 3.645 ;
      RECT 9.455 1.235 10.390 1.465 ;
      RECT 9.455 3.415 10.390 3.645 ;
      RECT 10.175 1.350 10.315 3.530 ;
      RECT 0.975 2.775 1.265 3.005 ;
      RECT 0.975 2.745 1.265 3.035 ;
  END
END ul12_muxfa_1

END LIBRARY
