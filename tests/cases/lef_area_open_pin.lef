# detox_inv_1 without END A
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_inv_1 0 0 ;
  SIZE 1.440 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1475 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.115 0.825 1.825 ;
        RECT 0.640 1.340 0.800 1.600 ;
    END
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8670 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.385 1.215 5.900 ;
        RECT 1.055 0.760 1.280 0.920 ;
        RECT 1.095 0.695 1.305 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.150 1.440 6.450 ;
        RECT 0.225 4.280 0.385 6.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
        RECT 0.225 0.090 0.385 0.985 ;
    END
  END VSS
END detox_inv_1

END LIBRARY
