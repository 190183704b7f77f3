source [file join [file dirname [info script]] .. .. layout binv.tcl]

vultar::binv vultar_binv_1 nx_up 1 nx_down 1
puts "magic drc: [vultar::check_drc] errors in vultar_binv_1"
vultar::write vultar_binv_1
