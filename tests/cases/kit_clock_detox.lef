# A detox flip-flop for the clock energy columns of the kit comparison
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_dfrbp_1 0 0 ;
  SIZE 14.880 BY 6.300 ;
  SYMMETRY X Y ;
  SITE detox_site ;
END detox_dfrbp_1

END LIBRARY
