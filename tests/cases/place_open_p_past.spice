* ============================================================================
* place_open_p_past.spice : a nand2 of two-finger NMOS and 2.61 um PMOS beside N-only columns
* ============================================================================
.subckt detox_place_open_p_past A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMNA Y A n1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=2
XMNB n1 B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2
XMPA Y A VDD VDD sg13_hv_pmos w=2.61u l=0.45u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.61u l=0.45u ng=1
.ends
