* ============================================================================
* fill_1.spice : one site of rails and wells
* ============================================================================
.subckt detox_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends
