* sg13g2_dfrbp_1 stand-in for the TDC benches: D carries stub_cd to VSS and
* the outputs rest low
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
CD D VSS {stub_cd}
RQ Q VSS 1meg
RQN Q_N VSS 1meg
.ends sg13g2_dfrbp_1
