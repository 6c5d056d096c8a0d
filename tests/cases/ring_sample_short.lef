# Clamp LEF 179 um tall, one um under the io site
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_clamp_rc
  CLASS PAD POWER ;
  ORIGIN 0 0 ;
  FOREIGN detox_clamp_rc 0 0 ;
  SIZE 10.000 BY 179.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
END detox_clamp_rc

END LIBRARY
