* ============================================================================
* tap.spice : NWell and substrate ties, no transistors
* ============================================================================
.subckt detox_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
