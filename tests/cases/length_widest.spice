* length_widest.spice : inverter whose 37.03 um NMOS makes the cell exactly the tap distance wide
.subckt detox_length_widest A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=37.03u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
