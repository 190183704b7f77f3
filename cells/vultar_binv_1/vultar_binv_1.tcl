source [file join [file dirname [info script]] .. .. layout binv.tcl]

vultar::binv vultar_binv_1
vultar::finish vultar_binv_1
