* length_long_pmos.spice : inverter whose PMOS is twice the template length
.subckt detox_length_long_pmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.9u ng=1
.ends
