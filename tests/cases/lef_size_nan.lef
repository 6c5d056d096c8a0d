# kit_detox_cells.lef with a width of NaN in detox_inv_1, line 10
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_inv_1 0 0 ;
  SIZE NaN BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.535 0.825 2.245 ;
    END
  END A
END detox_inv_1

MACRO detox_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_nand2_1 0 0 ;
  SIZE 2.400 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
END detox_nand2_1

MACRO detox_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_nor2_1 0 0 ;
  SIZE 2.400 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
END detox_nor2_1

MACRO detox_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN detox_tap 0 0 ;
  SIZE 1.920 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
END detox_tap

MACRO detox_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_tiehi 0 0 ;
  SIZE 1.440 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
END detox_tiehi

END LIBRARY
