* dfrbp_1_setup cell case: Q tied low, so the bench sees no capture
.subckt detox_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
Rq Q VSS 1k
Rqn Q_N VDD 1k
.ends detox_dfrbp_1
