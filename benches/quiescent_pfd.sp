* vultar_pfd_1 quiescent supply current in each output state, at every input level pair it can hold
.param settle = 20n
.param tedge = 50p
.csparam settle = {settle}

XDUT REF FB UP DN VDD VSS vultar_pfd_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
CUP UP 0 5f
CDN DN 0 5f

* ONE EDGE AT THE START OF EACH STATE
* Both inputs rise together at 1 ns. From any operating point that leaves UP
* and DN low, because both inputs start low and so both masters are set.
*  state  high  REF FB  edge
*    0     -     1   1  both rise
*    1     -     0   1  REF falls
*    2     UP    1   1  REF rises
*    3     UP    0   1  REF falls
*    4     UP    0   0  FB falls
*    5     UP    1   0  REF rises
*    6     -     1   1  FB rises and resets, not read
*    7     -     1   0  FB falls
*    8     DN    1   1  FB rises
*    9     DN    1   0  FB falls
*   10     DN    0   0  REF falls
*   11     DN    0   1  FB rises
*   12     -     1   1  REF rises and resets, not read
*   13     -     1   0  FB falls, not read
*   14     -     0   0  REF falls
VREF REF 0 PWL(0 0 1n 0 {1n + tedge} {vdd}
+ {settle} {vdd} {settle + tedge} 0
+ {2 * settle} 0 {2 * settle + tedge} {vdd}
+ {3 * settle} {vdd} {3 * settle + tedge} 0
+ {5 * settle} 0 {5 * settle + tedge} {vdd}
+ {10 * settle} {vdd} {10 * settle + tedge} 0
+ {12 * settle} 0 {12 * settle + tedge} {vdd}
+ {14 * settle} {vdd} {14 * settle + tedge} 0)
VFB FB 0 PWL(0 0 1n 0 {1n + tedge} {vdd}
+ {4 * settle} {vdd} {4 * settle + tedge} 0
+ {6 * settle} 0 {6 * settle + tedge} {vdd}
+ {7 * settle} {vdd} {7 * settle + tedge} 0
+ {8 * settle} 0 {8 * settle + tedge} {vdd}
+ {9 * settle} {vdd} {9 * settle + tedge} 0
+ {11 * settle} 0 {11 * settle + tedge} {vdd}
+ {13 * settle} {vdd} {13 * settle + tedge} 0)

.tran 10p {15 * settle}

* EACH STATE READ 1 NS BEFORE IT ENDS, AS CURRENT DRAWN FROM VDD
* A name gives the output that is high, then REF and FB.
.control
run
compose states values 0 1 2 3 4 5 7 8 9 10 11 14
let index = 0
foreach name idle_11 idle_01 up_11 up_01 up_00 up_10 idle_10 dn_11 dn_10 dn_00 dn_01 idle_00
  let at = (states[$&index] + 1) * settle - 1n
  meas tran i_$name FIND i(vvdd) AT = $&at
  let current = -1e6 * i_$name
  echo "iq_{$name}_ua = $&current"
  if index = 0
    let worst = current
  end
  if current > worst
    let worst = current
  end
  let index = index + 1
end
echo "iq_worst_ua = $&worst"
.endc

.end
