* continuation lines and comments, written for tests/char.test
.subckt vultar_cont_1 A Y VDD VSS
+ scale=1
XQ1 VDD B1 Y VSS
+ npn13g2 nx=2 ; two emitters
* XQ9 VDD B1 Y VSS npn13g2 nx=3
RB B1 VDD 10k
.ends vultar_cont_1
