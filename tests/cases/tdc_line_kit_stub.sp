* Stand-ins for the kit cells of the line driver, built like
* tdc_line_stub.sp: sg13g2_buf_1 follows A, sg13g2_inv_1 inverts it, and
* sg13g2_dfrbp_1 loads D with line_cd
.param line_cin=2f line_cy=2f line_cd=3f buf_rise_r=8k buf_fall_r=12k inv_rise_r=6k inv_fall_r=9k
.subckt sg13g2_buf_1 X A VDD VSS
CA A VSS {line_cin}
BT T VSS V = 0.5 + 0.5 * tanh((v(A, VSS) - v(VDD, VSS) / 2) / 30m)
BUP VDD X I = v(T, VSS) * v(VDD, X) / {buf_rise_r}
BDN X VSS I = (1 - v(T, VSS)) * v(X, VSS) / {buf_fall_r}
CY X VSS {line_cy}
.ends sg13g2_buf_1

.subckt sg13g2_inv_1 Y A VDD VSS
CA A VSS {line_cin}
BT T VSS V = 0.5 - 0.5 * tanh((v(A, VSS) - v(VDD, VSS) / 2) / 30m)
BUP VDD Y I = v(T, VSS) * v(VDD, Y) / {inv_rise_r}
BDN Y VSS I = (1 - v(T, VSS)) * v(Y, VSS) / {inv_fall_r}
CY Y VSS {line_cy}
.ends sg13g2_inv_1

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
CD D VSS {line_cd}
RQ Q VSS 1meg
RQN Q_N VSS 1meg
.ends sg13g2_dfrbp_1
