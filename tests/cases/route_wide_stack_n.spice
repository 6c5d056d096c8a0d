* route_wide_stack_n.spice : three parallel NMOS of 1.21 um under a series stack of three PMOS in 2.7 um fingers
.subckt detox_route_wide_stack_n A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMNA Y A VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
XMNC Y C VSS VSS sg13_hv_nmos w=1.21u l=0.45u ng=1
XMPA p1 A VDD VDD sg13_hv_pmos w=5.4u l=0.45u ng=2
XMPB p2 B p1 VDD sg13_hv_pmos w=5.4u l=0.45u ng=2
XMPC Y C p2 VDD sg13_hv_pmos w=5.4u l=0.45u ng=2
.ends
