# tech_open_layer.lef : tech_small.lef cut off after the pitch of Metal2
LAYER Metal1
  TYPE ROUTING ;
  PITCH 0.42 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.48 ;
