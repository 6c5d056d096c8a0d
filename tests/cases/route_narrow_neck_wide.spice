* route_narrow_neck_wide.spice : two 0.5 um NMOS fingers under a 2.35 um PMOS of 1.0 um length
.subckt detox_route_narrow_neck_wide A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=2
XMP1 Y A VDD VDD sg13_hv_pmos w=2.35u l=1.0u ng=1
.ends
