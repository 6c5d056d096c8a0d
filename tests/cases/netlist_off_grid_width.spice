* netlist_off_grid_width.spice : PMOS width 0.4 nm off the 5 nm grid
.subckt detox_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8004u l=0.45u ng=1
.ends
