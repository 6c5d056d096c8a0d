VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN detox_tap 0 0 ;
  SIZE 1.920 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.140 1.920 6.460 ;
        RECT 0.880 3.205 1.040 6.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.920 0.160 ;
        RECT 0.640 0.000 0.800 1.715 ;
        RECT 1.120 0.000 1.280 1.715 ;
    END
  END VSS
END detox_tap

END LIBRARY
