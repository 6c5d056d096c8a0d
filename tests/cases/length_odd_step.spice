* length_odd_step.spice : inverter whose NMOS length 0.455 um is on the grid but has no centre on it
.subckt detox_length_odd_step A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.455u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
