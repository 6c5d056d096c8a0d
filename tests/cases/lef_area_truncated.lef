# detox_inv_1 cut off after its SIZE line
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN detox_inv_1 0 0 ;
  SIZE 1.440 BY 6.300 ;
