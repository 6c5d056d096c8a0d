# tech_negative_pitch.lef : tech_small.lef with a Metal1 pitch of -0.42 um, line 4
LAYER Metal1
  TYPE ROUTING ;
  PITCH -0.42 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.48 ;
END Metal2
