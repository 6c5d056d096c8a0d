# Garbled clamp LEF, a MACRO without SIZE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_clamp_rc
  CLASS PAD POWER ;
  ORIGIN 0 0 ;
  FOREIGN detox_clamp_rc 0 0 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
END detox_clamp_rc

END LIBRARY
