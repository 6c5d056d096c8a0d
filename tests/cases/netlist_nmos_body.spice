* netlist_nmos_body.spice : NMOS body on its source net, not on VSS
.subckt detox_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMNA Y A n1 n1 sg13_hv_nmos w=0.75u l=0.45u ng=1
XMNB n1 A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
