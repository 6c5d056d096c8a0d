# Rail stand-in of rail_break, 5 io sites wide
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO detox_rail_break
  CLASS PAD SPACER ;
  ORIGIN 0 0 ;
  FOREIGN detox_rail_break 0 0 ;
  SIZE 5.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
END detox_rail_break

END LIBRARY
