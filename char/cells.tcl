namespace eval cells {
    variable liberty_corners {typ_1p20V_25C slow_1p08V_125C}
    variable library {
        vultar_binv_1 {
            inputs A outputs Y functions {Y !A}
            summary {Full-swing BiCMOS inverter, Y = !A.}
        }
    }
}
