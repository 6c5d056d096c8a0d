* length_over_tap.spice : NMOS 10 nm longer than the 37.92 um tap distance
.subckt detox_length_over_tap A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=37.93u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
