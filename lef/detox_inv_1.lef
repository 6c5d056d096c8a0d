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
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.535 0.825 2.245 ;
        RECT 0.640 1.970 0.800 2.230 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.145 1.215 1.745 ;
        RECT 1.055 1.180 1.280 1.340 ;
        RECT 1.055 1.600 1.215 1.970 ;
        RECT 1.055 1.810 1.215 2.180 ;
        RECT 1.055 2.020 1.215 2.390 ;
        RECT 1.055 2.230 1.215 2.600 ;
        RECT 1.055 2.440 1.215 2.810 ;
        RECT 1.055 2.650 1.215 3.020 ;
        RECT 1.055 2.860 1.215 3.230 ;
        RECT 1.055 3.070 1.215 3.440 ;
        RECT 1.055 3.170 1.215 4.790 ;
        RECT 1.095 0.695 1.305 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.140 1.440 6.460 ;
        RECT 0.225 3.170 0.385 4.790 ;
        RECT 0.225 4.540 0.385 4.910 ;
        RECT 0.225 4.750 0.385 5.120 ;
        RECT 0.225 4.960 0.385 5.330 ;
        RECT 0.225 5.170 0.385 5.540 ;
        RECT 0.225 5.380 0.385 5.750 ;
        RECT 0.225 5.590 0.385 5.960 ;
        RECT 0.225 5.800 0.385 6.170 ;
        RECT 0.225 6.010 0.385 6.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.440 0.160 ;
        RECT 0.225 0.090 0.385 0.290 ;
        RECT 0.225 0.130 0.385 0.500 ;
        RECT 0.225 0.340 0.385 0.710 ;
        RECT 0.225 0.550 0.385 0.920 ;
        RECT 0.225 0.760 0.385 1.130 ;
        RECT 0.225 0.970 0.385 1.340 ;
        RECT 0.225 1.145 0.385 1.745 ;
    END
  END VSS
END detox_inv_1

END LIBRARY
