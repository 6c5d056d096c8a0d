* ============================================================================
* inv_4.spice : hv inverter, drive 4
* ============================================================================
.subckt detox_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=4
XMP Y A VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=4
.ends
