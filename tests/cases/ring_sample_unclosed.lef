# Garbled clamp LEF, cut off inside the MACRO
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_clamp_rc
  CLASS PAD POWER ;
  ORIGIN 0 0 ;
  FOREIGN detox_clamp_rc 0 0 ;
  SIZE 10.000 BY 180.000 ;
