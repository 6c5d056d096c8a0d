* ============================================================================
* verdict_cut_inv_1.spice : inv_1 cut off inside its PMOS line
* ============================================================================
.subckt detox_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=
