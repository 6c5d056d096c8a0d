* netlist_duplicate_cdl_name.spice : XMN and MN, both MN in the CDL
.subckt detox_case A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
MN Y B VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
