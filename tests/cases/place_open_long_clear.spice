* ============================================================================
* place_open_long_clear.spice : nor2_1 with 0.55 um PMOS gates and 1.155 um NMOS
* ============================================================================
.subckt detox_place_open_long_clear A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMNA Y A VSS VSS sg13_hv_nmos w=1.155u l=0.45u ng=1
XMNB Y B VSS VSS sg13_hv_nmos w=1.155u l=0.45u ng=1
XMPA p1 A VDD VDD sg13_hv_pmos w=3.6u l=0.55u ng=2
XMPB Y B p1 VDD sg13_hv_pmos w=3.6u l=0.55u ng=2
.ends
