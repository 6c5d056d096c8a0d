* dfrbp_1_setup cell case: Q held at 0.340 V by a divider, just over 10% of 3.3 V
.subckt detox_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
Rtop Q VDD 8.7k
Rbottom Q VSS 1k
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
