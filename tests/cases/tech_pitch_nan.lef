# tech_pitch_nan.lef : tech_small.lef with a Metal2 pitch of nan, line 14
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
  PITCH nan ;
END Metal2
