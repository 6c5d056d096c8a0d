# tech_small.lef : Metal1, Via1 and Metal2 of the kit's technology LEF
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
END Metal2
