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

END LIBRARY
