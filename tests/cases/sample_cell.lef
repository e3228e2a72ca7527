VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sample_inv_tap
  CLASS CORE ;
  FOREIGN sample_inv_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.415500 ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.705 0.545 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.789450 ;
    PORT
      LAYER li1 ;
        RECT 0.590 0.460 0.760 3.010 ;
      LAYER met1 ;
        RECT 0.560 1.300 0.790 1.700 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.160 2.360 0.330 4.080 ;
        RECT 1.065 3.595 1.235 4.080 ;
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
        RECT 0.160 0.000 0.330 1.050 ;
        RECT 1.065 0.000 1.235 0.485 ;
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
  OBS
    LAYER li1 ;
      RECT 1.065 1.700 1.235 2.040 ;
    LAYER met1 ;
      RECT 1.035 1.670 1.265 2.070 ;
  END
END sample_inv_tap

END LIBRARY
