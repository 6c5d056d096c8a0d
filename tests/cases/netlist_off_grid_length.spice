* netlist_off_grid_length.spice : NMOS length 0.4 nm off the 5 nm grid
.subckt detox_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=449.6n ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
