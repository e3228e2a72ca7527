VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO wide_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SITE ul12site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.255 ;
    END
  END A
END wide_case

MACRO narrow_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE ul12site ;
END narrow_case

END LIBRARY
