# Runs OpenROAD's pin_access on one pin of a cell placed at every track phase.
# Usage: PIN_ACCESS_LEF=LEF PIN_ACCESS_CELL=CELL [PIN_ACCESS_PIN=PIN] openroad -exit -no_init lef/pin_access.tcl

namespace eval pa {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable x_phases 7   ;# 0.48 um sites against Metal2 tracks at 0.42 um
    variable y_phases 8   ;# 3.78 um row steps against Metal1 tracks at 0.48 um
    variable row_step 5   ;# sg13g2 rows between two phase rows
}

proc pa::fail {message} {
    puts "pin_access: error $message"
    exit 1
}

proc pa::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc pa::existing {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    return $path
}

# Routing layer names that the platform's config.mk gives
proc pa::platform_layer {config name} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    if {![regexp -line "^export\\s+$name\\s*\\??=\\s*(\\S+)\\s*\$" $text all layer]} {
        fail "$config sets no $name"
    }
    return $layer
}

# Track origin and pitch of a layer in one direction, in DBU
proc pa::track {block layer_name direction} {
    set layer [[[ord::get_db] getTech] findLayer $layer_name]
    set grid [$block findTrackGrid $layer]
    if {$grid eq "NULL" || $grid eq ""} {
        fail "no $layer_name tracks"
    }
    if {$direction eq "x"} {
        set count [$grid getNumGridPatternsX]
        set getter getGridPatternX
    } else {
        set count [$grid getNumGridPatternsY]
        set getter getGridPatternY
    }
    if {$count != 1} {
        fail "$layer_name has $count track patterns in $direction, not one"
    }
    lassign [$grid $getter 0] origin line_count step
    return [list $origin $step]
}

proc pa::phase {value origin step} {
    set offset [expr {($value - $origin) % $step}]
    return [format %.3f [expr {$offset / 1000.0}]]
}

proc pa::main {} {
    variable root
    variable x_phases
    variable y_phases
    variable row_step

    # INPUTS
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set platform [file join [setting FLOW_HOME] platforms ihp-sg13g2]
    set lef [existing [setting PIN_ACCESS_LEF]]
    set cell [setting PIN_ACCESS_CELL]
    set tracks [existing [file join $platform make_tracks.tcl]]
    set config [existing [file join $platform config.mk]]

    read_lef [existing [file join $kit sg13g2_tech.lef]]
    read_lef [existing [file join $kit sg13g2_stdcell.lef]]
    read_lef [existing [file join $root tech vultar_site.lef]]
    read_lef $lef

    set db [ord::get_db]
    set master [$db findMaster $cell]
    if {$master eq "NULL" || $master eq ""} {
        fail "$lef holds no cell $cell"
    }
    set site [$master getSite]
    if {$site eq "NULL" || [$site getName] ne "vultar_dh"} {
        fail "$cell is not on site vultar_dh"
    }
    set signals {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {SIGNAL CLOCK}} {
            lappend signals [$mterm getName]
        }
    }
    # Without a pin, list the signal pins
    if {![info exists ::env(PIN_ACCESS_PIN)]} {
        puts "pin_access: pins $cell [lsort $signals]"
        return
    }
    set pin $::env(PIN_ACCESS_PIN)
    if {$pin ni $signals} {
        fail "$cell has no signal pin $pin"
    }

    # SCRATCH FLOORPLAN
    # An empty netlist gives the block its top module, and the placements
    # are made in odb. Phase rows are row_step sg13g2 rows apart, which
    # steps the Metal1 phase by 0.18 um, so 8 rows meet all 8 phases. The MX
    # bank sits a whole number of Metal1 pitches above the R0 bank.
    set netlist [file tempfile netlist_path pin_access.v]
    puts $netlist "module pin_access ();\nendmodule"
    close $netlist
    read_verilog $netlist_path
    file delete $netlist_path
    link_design pin_access
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]

    set site_width [$site getWidth]
    set site_height [$site getHeight]
    set width [$master getWidth]
    set row_pitch [expr {$row_step * $site_height / 2}]
    set bank_height [expr {$y_phases * $row_pitch}]

    # Placements are 3.36 um (7 sites, 8 Metal2 pitches) times a whole
    # number plus one site apart, so each meets the next x phase
    set period [expr {round(3.36 * $dbu)}]
    set slot [expr {$period * int(ceil(double($width + 2 * $site_width) / $period)) + $site_width}]
    set die_width [expr {$x_phases * $slot + $period}]
    set die_height [expr {2 * $bank_height + $site_height}]
    $block setDieArea [odb::new_Rect 0 0 $die_width $die_height]

    set placements {}
    foreach orient {R0 MX} bank {0 1} {
        for {set row 0} {$row < $y_phases} {incr row} {
            set y [expr {$bank * $bank_height + $row * $row_pitch}]
            odb::dbRow_create $block row_${orient}_$row $site 0 $y $orient HORIZONTAL \
                [expr {$die_width / $site_width}] $site_width
            for {set column 0} {$column < $x_phases} {incr column} {
                set x [expr {$column * $slot}]
                set name p${column}_${row}_$orient
                set inst [odb::dbInst_create $block $master $name]
                $inst setOrient $orient
                $inst setLocation $x $y
                $inst setPlacementStatus FIRM
                set net [odb::dbNet_create $block n_$name]
                [$inst findITerm $pin] connect $net
                lappend placements $inst
            }
        }
    }
    source $tracks
    lassign [track $block Metal1 y] y_origin y_step
    lassign [track $block Metal2 x] x_origin x_step
    foreach inst $placements {
        lassign [$inst getLocation] x y
        puts "pin_access: place [$inst getName] x [phase $x $x_origin $x_step] y [phase $y $y_origin $y_step] [$inst getOrient]"
    }

    # PIN ACCESS
    # OpenROAD stops searching a pin once it holds the count asked for. One
    # is enough here, and a pin with none still gets the full search.
    set bottom [platform_layer $config MIN_ROUTING_LAYER]
    set top [platform_layer $config MAX_ROUTING_LAYER]
    set_thread_count 1
    set_routing_layers -signal $bottom-$top
    if {[catch {pin_access -min_access_points 1} message]} {
        puts "pin_access: stopped $message"
        exit 2
    }

    # Preferred access points, which odb holds once pin_access passes
    set misses 0
    foreach inst $placements {
        set points [llength [[$inst findITerm $pin] getPrefAccessPoints]]
        if {$points == 0} {
            puts "pin_access: none [$inst getName]"
            incr misses
        }
    }
    puts "pin_access: checked $cell $pin [llength $placements] placements, $misses without an access point"
}

pa::main
