# Places and routes every vultar cell among kit cells in a scratch block, with no cell fixed in place.
# Usage: [BLOCK_SHIFT=ROWS] [BLOCK_LEF=LEF] openroad -exit -no_init study/pins/block.tcl
# BLOCK_SHIFT moves the core up by sg13g2 rows; BLOCK_LEF defaults to build/lef/vultar.lef.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set shift [expr {[info exists ::env(BLOCK_SHIFT)] ? $::env(BLOCK_SHIFT) : 0}]
set scratch [file join $root build study_pins]
file mkdir $scratch

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
read_lef [file join $root tech vultar_site.lef]
read_lef [expr {[info exists ::env(BLOCK_LEF)] ? $::env(BLOCK_LEF) : [file join $root build lef vultar.lef]}]

# NETLIST
# Three of each vultar cell and 240 kit cells, every input driven by the
# output of another instance drawn at random
set netlist [file join $scratch block.v]
set channel [open $netlist w]
puts $channel "module block ();\nendmodule"
close $channel
read_verilog $netlist
link_design block
set db [ord::get_db]
set block [ord::get_db_block]

set kinds {}
foreach cell {vultar_binv_1 vultar_tdcdly_1 vultar_dcodly_1 vultar_pfd_1} {
    lappend kinds $cell 3
}
foreach cell {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_buf_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1} {
    lappend kinds $cell 30
}
expr {srand(20261220)}
set inputs {}
set outputs {}
foreach {cell count} $kinds {
    set master [$db findMaster $cell]
    for {set i 0} {$i < $count} {incr i} {
        set inst [odb::dbInst_create $block $master ${cell}_$i]
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] ne "SIGNAL"} {
                continue
            }
            if {[$mterm getIoType] eq "OUTPUT"} {
                set net [odb::dbNet_create $block [$inst getName]_[$mterm getName]]
                $iterm connect $net
                lappend outputs [list $inst $net]
            } else {
                lappend inputs [list $inst $iterm]
            }
        }
    }
}
foreach input $inputs {
    lassign $input inst iterm
    while 1 {
        lassign [lindex $outputs [expr {int(rand() * [llength $outputs])}]] driver net
        if {$driver ne $inst} {
            break
        }
    }
    $iterm connect $net
}

# FLOORPLAN, PLACEMENT
set margin [expr {7.56 + 3.78 * $shift}]
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space [list $margin 7.56 7.56 7.56] \
    -site CoreSite -additional_sites vultar_dh
source [file join $platform make_tracks.tcl]
global_placement -density 0.5
detailed_placement
check_placement

set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string match vultar_* $name]} {
        lassign [$inst getLocation] x y
        puts [format "block: %s %s x %.3f y %.3f phase x %.3f y %.3f %s" $name [$inst getPlacementStatus] \
            [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] \
            [expr {($x % round(0.42 * $dbu)) / double($dbu)}] [expr {($y % round(0.48 * $dbu)) / double($dbu)}] \
            [$inst getOrient]]
    }
}

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc [file join $scratch drc_$shift.rpt]
puts "block: shift $shift, [llength [$block getInsts]] instances, [detailed_route_num_drvs] violations after detailed routing"
