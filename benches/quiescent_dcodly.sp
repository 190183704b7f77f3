* vultar_dcodly_1 quiescent supply current in each state of A and the code D2 D1 D0
.param settle = 20n
.param tedge = 50p
.csparam settle = {settle}

XDUT A D0 D1 D2 Y VDD VSS vultar_dcodly_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
CY Y 0 5f

* D0 COUNTS FASTEST, A LAST
VD0 D0 0 PULSE(0 {vdd} {settle} {tedge} {tedge} {settle - tedge} {2 * settle})
VD1 D1 0 PULSE(0 {vdd} {2 * settle} {tedge} {tedge} {2 * settle - tedge} {4 * settle})
VD2 D2 0 PULSE(0 {vdd} {4 * settle} {tedge} {tedge} {4 * settle - tedge} {8 * settle})
VA A 0 PWL(0 0 {8 * settle} 0 {8 * settle + tedge} {vdd})

.tran 10p {16 * settle}

* EACH STATE READ 1 NS BEFORE IT ENDS, AS CURRENT DRAWN FROM VDD
.control
run
let state = 0
foreach level 0 1
  foreach code 000 001 010 011 100 101 110 111
    let at = (state + 1) * settle - 1n
    meas tran i_a{$level}_d{$code} FIND i(vvdd) AT = $&at
    let current = -1e6 * i_a{$level}_d{$code}
    echo "iq_a{$level}_d{$code}_ua = $&current"
    if state = 0
      let worst = current
    end
    if current > worst
      let worst = current
    end
    let state = state + 1
  end
end
echo "iq_worst_ua = $&worst"
.endc

.end
