namespace eval cells {
    variable liberty_corners {typ_1p20V_25C slow_1p08V_125C}

    # A weak output takes hold_per_pf ns per pF of load to settle (default 5).
    # `slowest` names the one side state that the tables hold, where a bench
    # shows it is the slowest: dco_codes finds vultar_dcodly_1's delay rising
    # with every step of its code, so the code 111 is characterised.
    # A register names the clock that sets it, the internal pin that clears
    # it and its output. `start` gives the nets of every register empty, as
    # 0, vdd or a function of the inputs, for the start of each run: a master
    # is set while its clock is low and empty while it is high, as after a
    # clear. `held` names the internal pin that, once true, holds for the
    # clocks' min_period in the Verilog model, as the cell's reset does.
    variable library {
        vultar_binv_1 {
            inputs A outputs Y functions {Y !A}
            hold_per_pf 2.5
            summary {Full-swing BiCMOS inverter, Y = !A.}
        }
        vultar_tdcdly_1 {
            inputs A outputs Y functions {Y A}
            hold_per_pf 15.0
            summary {TDC delay element with matched rise and fall, Y = A.}
        }
        vultar_dcodly_1 {
            inputs {A D0 D1 D2} outputs Y functions {Y !A}
            hold_per_pf 25.0
            slowest {D0 1 D1 1 D2 1}
            summary {DCO delay stage with a binary-weighted switched load, Y = !A.}
        }
        vultar_pfd_1 {
            inputs {REF FB} outputs {UP DN} functions {UP IQU DN IQD}
            registers {
                IQU {clock REF next 1 clear RST output UP}
                IQD {clock FB next 1 clear RST output DN}
            }
            internal {RST {IQU & IQD}}
            held RST
            start {SU 0 SD 0 SBU vdd SBD vdd MU !REF MD !FB MBU REF MBD FB}
            hold_per_pf 10.0
            summary {Three-state phase-frequency detector. A rising REF sets UP, a rising FB sets DN, and both set clear both.}
        }
    }
}
