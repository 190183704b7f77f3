* TDC line of 16 stages, each loaded by the next and by the D input of a sg13g2_dfrbp_1, fed through 10 ohm leads
.param tedge = 50p

* SUPPLY AND LEADS
* The stage ahead of the line, the one after it and the samplers run from an
* ideal supply, so that the leads carry the current of the 16 stages alone.
VSUPPLY supply 0 {vdd}
RVDD supply vdd 10
RVSS vss ground 10
VGROUND ground 0 0
VIDEAL ideal 0 {vdd}

* INPUTS
VIN in 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} 3n 6n)
VCLK clk 0 0
VRESET reset_b 0 {vdd}

* LINE
XSHAPE in n0 ideal 0 tdc_stage
X1 n0 n1 vdd vss tdc_stage
X2 n1 n2 vdd vss tdc_stage
X3 n2 n3 vdd vss tdc_stage
X4 n3 n4 vdd vss tdc_stage
X5 n4 n5 vdd vss tdc_stage
X6 n5 n6 vdd vss tdc_stage
X7 n6 n7 vdd vss tdc_stage
X8 n7 n8 vdd vss tdc_stage
X9 n8 n9 vdd vss tdc_stage
X10 n9 n10 vdd vss tdc_stage
X11 n10 n11 vdd vss tdc_stage
X12 n11 n12 vdd vss tdc_stage
X13 n12 n13 vdd vss tdc_stage
X14 n13 n14 vdd vss tdc_stage
X15 n14 n15 vdd vss tdc_stage
X16 n15 n16 vdd vss tdc_stage
XEND n16 n17 ideal 0 tdc_stage

* SAMPLERS, CLK LOW
XQ0 q0 qn0 clk n0 reset_b ideal 0 sg13g2_dfrbp_1
XQ1 q1 qn1 clk n1 reset_b ideal 0 sg13g2_dfrbp_1
XQ2 q2 qn2 clk n2 reset_b ideal 0 sg13g2_dfrbp_1
XQ3 q3 qn3 clk n3 reset_b ideal 0 sg13g2_dfrbp_1
XQ4 q4 qn4 clk n4 reset_b ideal 0 sg13g2_dfrbp_1
XQ5 q5 qn5 clk n5 reset_b ideal 0 sg13g2_dfrbp_1
XQ6 q6 qn6 clk n6 reset_b ideal 0 sg13g2_dfrbp_1
XQ7 q7 qn7 clk n7 reset_b ideal 0 sg13g2_dfrbp_1
XQ8 q8 qn8 clk n8 reset_b ideal 0 sg13g2_dfrbp_1
XQ9 q9 qn9 clk n9 reset_b ideal 0 sg13g2_dfrbp_1
XQ10 q10 qn10 clk n10 reset_b ideal 0 sg13g2_dfrbp_1
XQ11 q11 qn11 clk n11 reset_b ideal 0 sg13g2_dfrbp_1
XQ12 q12 qn12 clk n12 reset_b ideal 0 sg13g2_dfrbp_1
XQ13 q13 qn13 clk n13 reset_b ideal 0 sg13g2_dfrbp_1
XQ14 q14 qn14 clk n14 reset_b ideal 0 sg13g2_dfrbp_1
XQ15 q15 qn15 clk n15 reset_b ideal 0 sg13g2_dfrbp_1
XQ16 q16 qn16 clk n16 reset_b ideal 0 sg13g2_dfrbp_1

.save v(supply) v(n4) v(n12) v(n16) i(vsupply) i(vground)
.tran 1p 6.6n 0 2p

.control
run
let vdd_current = -i(vsupply)
let vss_current = i(vground)
let half = 0.5 * mean(v(supply))
echo "line stages=16 first=4 last=12"

* EDGE 1, THE LINE'S NODES RISE
meas tran first_1 WHEN v(n4)=$&half RISE=1
meas tran last_1 WHEN v(n12)=$&half RISE=1
meas tran ivdd_1 MAX vdd_current FROM=0.5n TO=3.55n
meas tran ivss_1 MAX vss_current FROM=0.5n TO=3.55n
meas tran charge_1 INTEG vdd_current FROM=0.5n TO=3.55n
meas tran end_1 FIND v(n16) AT=3.5n
echo "edge index=1 first=$&first_1 last=$&last_1 ivdd=$&ivdd_1 ivss=$&ivss_1 charge=$&charge_1 end=$&end_1"

* EDGE 2, THE LINE'S NODES FALL
meas tran first_2 WHEN v(n4)=$&half FALL=1
meas tran last_2 WHEN v(n12)=$&half FALL=1
meas tran ivdd_2 MAX vdd_current FROM=3.55n TO=6.6n
meas tran ivss_2 MAX vss_current FROM=3.55n TO=6.6n
meas tran charge_2 INTEG vdd_current FROM=3.55n TO=6.6n
meas tran end_2 FIND v(n16) AT=6.55n
echo "edge index=2 first=$&first_2 last=$&last_2 ivdd=$&ivdd_2 ivss=$&ivss_2 charge=$&charge_2 end=$&end_2"

.endc
.end
