* dfrbp_1_setup cell case: no detox_dfrbp_1
.subckt detox_inv_1 A Y VDD VSS
Ry Y A 1k
.ends detox_inv_1
