* vultar_pfd_1 pair sequence by hand, REF and FB rising at 3 ns and REF again the gap after
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* SOURCES, INVERTED FOR THE DRIVERS
VREFS REFS 0 PWL(0 {vdd} 0.485n {vdd} 0.515n 0 0.785n 0 0.815n {vdd} 2.985n {vdd} 3.015n 0 3.285n 0 3.315n {vdd}
+ {2.985n + gap} {vdd} {3.015n + gap} 0)
VFBS FBS 0 PWL(0 {vdd} 0.485n {vdd} 0.515n 0 0.785n 0 0.815n {vdd} 2.985n {vdd} 3.015n 0 3.285n 0 3.315n {vdd})
XREFI REFB REFS VDD VSS sg13g2_inv_1
XREFB REF REFB VDD VSS sg13g2_buf_4
XFBI FBB FBS VDD VSS sg13g2_inv_1
XFBB FB FBB VDD VSS sg13g2_buf_4

XDUT REF FB UP DN VDD VSS vultar_pfd_1
CUP UP 0 300f
CDN DN 0 300f

.tran 1p 7n 0 5p
.meas tran hand_up_end FIND v(up) AT = 6.9n
.meas tran hand_dn_end FIND v(dn) AT = 6.9n

.control
set num_threads=1
run
.endc
