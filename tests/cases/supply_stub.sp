* vultar_binv_1 stand-in for the supply bench, every current set by the edge of A
* The test's header sets each current by .param, for each edge of A and for a
* slope of A above or below stub_split (V/ns).
.model stub_hbt npn (IS = 1e-16 BF = 1e6)
.func stub_edge(slope, rise_fast, rise_slow, fall_fast, fall_slow) = {slope > stub_split ? rise_fast
+ : (slope > 0.01 ? rise_slow : (slope < -stub_split ? fall_fast : (slope < -0.01 ? fall_slow : 0)))}

* NPN WITH ITS EMITTER CURRENT FORCED FROM OUTSIDE
.subckt npn13g2 C B E S nx=1
VC collector S 1.5
VB base S 0.9
Qnpn13g2 collector base E stub_hbt
.ends npn13g2

* ONE CURRENT FROM P TO N FOR EACH EDGE AND SPEED
* It rises over a few ps, because an npn fed a step of emitter current
* overshoots in the first time step.
.subckt stub_current SLOPE P N rise_fast=0 rise_slow=0 fall_fast=0 fall_slow=0
BSET set 0 V = stub_edge(v(SLOPE), {rise_fast}, {rise_slow}, {fall_fast}, {fall_slow})
RSET set smooth 1k
CSET smooth 0 2f
BOUT P N I = v(smooth)
.ends stub_current

.subckt vultar_binv_1 A Y VDD VSS

* OUTPUT FROM GROUND, SO THAT THE LOAD'S CURRENT STAYS OUT OF THE LEADS
BY Y 0 V = {vdd} - v(A)

* SLOPE OF A IN V/NS
BSLOPE slope 0 V = 1e-9 * ddt(v(A))

* LEAD CURRENTS, EACH TO GROUND SO THAT IT FLOWS IN ONE LEAD ONLY
XVDD slope VDD 0 stub_current rise_fast={vdd_rise_fast} rise_slow={vdd_rise_slow}
+ fall_fast={vdd_fall_fast} fall_slow={vdd_fall_slow}
XVSS slope 0 VSS stub_current rise_fast={vss_rise_fast} rise_slow={vss_rise_slow}
+ fall_fast={vss_fall_fast} fall_slow={vss_fall_slow}
RSTATIC VDD VSS {stub_resistor}

* COLLECTOR CURRENTS
XQ1 VDD VSS E1 VSS npn13g2 nx=1
XQ2 Y VSS E2 VSS npn13g2 nx=1
XE1 slope E1 VSS stub_current rise_fast={q1_rise_fast} rise_slow={q1_rise_slow}
+ fall_fast={q1_fall_fast} fall_slow={q1_fall_slow}
XE2 slope E2 VSS stub_current rise_fast={q2_rise_fast} rise_slow={q2_rise_slow}
+ fall_fast={q2_fall_fast} fall_slow={q2_fall_slow}

.ends vultar_binv_1
