VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN detox_fill_1 0 0 ;
  SIZE 0.480 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.140 0.480 6.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 0.480 0.160 ;
    END
  END VSS
END detox_fill_1

END LIBRARY
