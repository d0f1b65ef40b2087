# DAC1 current-steering array

# Place devices left to right from x, each entry as name w l ng
proc dac1_row {entries type x y flip gap} {
    set top $y
    foreach {name w l ng} $entries {
        lay::mos $name $type $x $y $flip $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + $gap}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    return [list [expr {$x - $gap}] $top]
}

proc dac1_width {entries type gap} {
    lay::mos probe $type 0 -100 "" [lindex $entries 1] [lindex $entries 2] [lindex $entries 3]
    set box [lay::bbox probe]
    magic::select clear
    magic::select cell probe
    magic::delete
    return [expr {[llength $entries] / 4 * ([lindex $box 2] - [lindex $box 0] + $gap) - $gap}]
}

proc draw_dac1 {} {
    lay::begin dac1
    set ports {VDD VSS VGP VGN D0 D1 D2 DB0 DB1 DB2 IREF}
    set left 5.6

    # common-centroid unit array, two rows with a dummy at each end
    set row_b {DUMB1 MR2_B MU2_B MREF_B MU1_B MU0_B DUMB2}
    set row_a {DUMA1 MU0_A MU1_A MREF_A MU2_A MR2_A DUMA2}
    set entries {}
    foreach name $row_b {
        lappend entries $name 15 7.5 1
    }
    set array_width [dac1_width $entries sg13_lv_pmos 0.4]
    set pitch [expr {($array_width + 0.4) / [llength $row_b]}]
    set shift [expr {$pitch - (7.5 + 0.38) + 0.7}]
    set width [expr {$left + $array_width + $shift + 3.3}]
    set center [expr {$left + ($array_width + $shift) / 2.0}]

    # sinks, interleaved about the centre
    set sinks {}
    foreach name {MKP1 MKN1 MKP2 MKN2 MND1 MND2 MKN3 MKP3 MKN4 MKP4} {
        if {[string match MND* $name]} {
            lappend sinks $name 4 4 1
        } else {
            lappend sinks $name 4.8 4 1
        }
    }
    set sink_width [dac1_width $sinks sg13_lv_nmos 0.6]
    set sink_y 3.3
    lassign [dac1_row $sinks sg13_lv_nmos [expr {$center - $sink_width / 2.0}] $sink_y "" 0.6] sink_right sink_top
    set gate_y(NBD) 2.8
    set ptap_y [expr {$sink_top + 0.4}]

    # sink drains and the switch gates share one channel
    set y [expr {$ptap_y + 1.3}]
    foreach net {VSS VGP NBD VGN D0 DB0 D1 DB1 D2 DB2} {
        set low_y($net) $y
        set y [expr {$y + 0.6}]
    }

    # switches, the two halves mirrored about the centre
    set switches {}
    foreach name {MSP0 MSP1 MSP2 MSN2 MSN1 MSN0} {
        lappend switches $name 2 0.13 1
    }
    set switch_width [dac1_width $switches sg13_lv_pmos 0.8]
    set switch_y [expr {$y + 0.2}]
    lassign [dac1_row $switches sg13_lv_pmos [expr {$center - $switch_width / 2.0}] $switch_y "" 0.8] switch_right switch_top
    set ntap_switch [expr {$switch_top + 0.3}]
    set y [expr {$ntap_switch + 1.3}]
    foreach net {VGP VGN NU0 NU1 NU2} {
        set switch_track($net) $y
        set y [expr {$y + 0.6}]
    }

    # lower dummy row tied to its tap row, then row B
    set ntap_low [expr {$y + 0.2}]
    set dummy_ng [expr {int(($array_width - 1.5) / 7.88)}]
    lay::mos DUML sg13_lv_pmos [expr {$center - 0.5 - $dummy_ng * 7.88 / 2.0 - 0.4}] [expr {$ntap_low + 0.9}] v $dummy_ng 7.5 $dummy_ng
    set dummy_box [lay::bbox DUML]
    lay::tie DUML [expr {$ntap_low + 0.23}]
    set iref_b [expr {[lindex $dummy_box 3] + 0.7}]
    set row_b_y [expr {$iref_b + 0.5}]
    set entries {}
    foreach name $row_b {
        lappend entries $name 15 7.5 1
    }
    lassign [dac1_row $entries sg13_lv_pmos $left $row_b_y "" 0.4] array_right row_b_top

    # drain channel between the rows
    set y [expr {$row_b_top + 0.7}]
    foreach net {VDD NU0 NU1 NU2 NBD IREF} {
        set mid_y($net) $y
        set y [expr {$y + 0.6}]
    }

    # row A, shifted so that its drain risers clear those of row B
    set entries {}
    foreach name $row_a {
        lappend entries $name 15 7.5 1
    }
    lassign [dac1_row $entries sg13_lv_pmos [expr {$left + $shift}] [expr {$y + 0.1}] v 0.4] array_right row_a_top
    set iref_a [expr {$row_a_top + 0.5}]
    lay::mos DUMH sg13_lv_pmos [lindex $dummy_box 0] [expr {$iref_a + 0.5}] "" $dummy_ng 7.5 $dummy_ng
    set dummy_top [lindex [lay::bbox DUMH] 3]
    set rail_y [expr {$dummy_top + 0.3}]
    set height [expr {$rail_y + 2.0}]
    set ntap_high [expr {$rail_y + 0.77}]
    lay::tie DUMH [expr {$ntap_high + 0.23}]

    # unit connections
    set drain_net {MREF IREF MU0 NU0 MU1 NU1 MU2 NU2 MR2 NBD}
    foreach name [concat $row_a $row_b] {
        set base [lindex [split $name _] 0]
        if {[string match DUM* $name]} {
            lay::drains $name $mid_y(VDD)
            lay::sources $name $mid_y(VDD)
            lay::tie_gate $name 1
            set net VDD
        } else {
            set net [dict get $drain_net $base]
            lay::drains $name $mid_y($net)
            lay::sources $name $mid_y(VDD)
            if {[lsearch $row_a $name] >= 0} {
                lay::gate $name $iref_a
            } else {
                lay::gate $name $iref_b
            }
        }
        set box [lay::bbox $name]
        lappend reach($net,$mid_y($net)) [lindex $box 0] [lindex $box 2]
        lappend reach(VDD,$mid_y(VDD)) [lindex $box 0] [lindex $box 2]
    }
    lappend reach(IREF,$iref_a) $left [expr {$width - 2.1}]
    lappend reach(IREF,$iref_b) 0.4 [expr {$width - 2.1}]

    # sink and switch connections
    set role {MKP VGP MKN VGN MND NBD}
    foreach {name w l ng} $sinks {
        set net [dict get $role [string range $name 0 2]]
        lay::drains $name $low_y($net)
        lay::sources $name $low_y(VSS)
        lay::gate $name $gate_y(NBD)
        set box [lay::bbox $name]
        lappend reach($net,$low_y($net)) [lindex $box 0] [lindex $box 2]
        lappend reach(VSS,$low_y(VSS)) [lindex $box 0] [lindex $box 2]
        lappend reach(NBD,$gate_y(NBD)) [lindex $box 0] [lindex $box 2]
    }
    foreach {name w l ng} $switches {
        set bit [string index $name end]
        if {[string match MSP* $name]} {
            set out VGP
            set control D$bit
        } else {
            set out VGN
            set control DB$bit
        }
        lay::drains $name $switch_track($out)
        lay::sources $name $switch_track(NU$bit)
        lay::gate $name $low_y($control)
        set box [lay::bbox $name]
        lappend reach($out,$switch_track($out)) [lindex $box 0] [lindex $box 2]
        lappend reach(NU$bit,$switch_track(NU$bit)) [lindex $box 0] [lindex $box 2]
        lappend reach($control,$low_y($control)) [lindex $box 0] [lindex $box 2]
    }

    # links on the left
    lay::link 1.5 1.0 $low_y(VSS)
    lay::via 1.5 [expr {$ptap_y + 0.23}] 1 2
    lappend reach(VSS,$low_y(VSS)) 1.5
    lay::link 2.1 $low_y(VGP) $switch_track(VGP)
    lappend reach(VGP,$low_y(VGP)) 2.1
    lappend reach(VGP,$switch_track(VGP)) 2.1
    lay::link 2.7 $gate_y(NBD) $low_y(NBD)
    lay::link 2.7 $low_y(NBD) $mid_y(NBD)
    foreach y [list $gate_y(NBD) $low_y(NBD) $mid_y(NBD)] {
        lappend reach(NBD,$y) 2.7
    }
    set x 3.3
    foreach net {NU0 NU1 NU2} {
        lay::link $x $switch_track($net) $mid_y($net)
        lappend reach($net,$switch_track($net)) $x
        lappend reach($net,$mid_y($net)) $x
        set x [expr {$x + 0.6}]
    }

    # links on the right
    set x [expr {$width - 1.5}]
    lay::link $x $low_y(VGN) $switch_track(VGN)
    lappend reach(VGN,$low_y(VGN)) $x
    lappend reach(VGN,$switch_track(VGN)) $x
    set x [expr {$width - 2.1}]
    lay::link $x $iref_b $mid_y(IREF)
    lay::link $x $mid_y(IREF) $iref_a
    lappend reach(IREF,$mid_y(IREF)) $x
    set x [expr {$width - 2.7}]
    lay::rect m2 [expr {$x - 0.1}] [expr {$ntap_switch + 0.23}] [expr {$x + 0.1}] [expr {$rail_y + 1.0}]
    lay::via $x [expr {$ntap_switch + 0.23}] 1 2
    lay::via $x [expr {$ntap_low + 0.23}] 1 2
    lay::via $x $mid_y(VDD) 2 3
    lay::via $x [expr {$rail_y + 1.0}] 2 3
    lappend reach(VDD,$mid_y(VDD)) $x

    # tap rows and wells
    lay::tap p 1.2 $ptap_y [expr {$width - 3.3}] [expr {$ptap_y + 0.46}]
    lay::tap n $left $ntap_switch [expr {$width - 2.4}] [expr {$ntap_switch + 0.46}]
    lay::tap n $left $ntap_low [expr {$width - 2.4}] [expr {$ntap_low + 0.46}]
    lay::tap n $left $ntap_high [expr {$width - 3.3}] [expr {$ntap_high + 0.46}]
    lay::rect nwell [expr {$left - 0.4}] [expr {$switch_y - 0.4}] [expr {$width - 2.0}] [expr {$ntap_high + 0.8}]
    for {set x [expr {$left + 0.4}]} {$x < $width - 3.5} {set x [expr {$x + 4.0}]} {
        lay::via $x [expr {$ntap_high + 0.23}] 1 3
    }

    # ports
    foreach net {VGP D0 D1 D2} {
        lappend reach($net,$low_y($net)) 0.4
        lay::port $net [lsearch $ports $net] 0 [expr {$low_y($net) - 0.4}] 0.8 [expr {$low_y($net) + 0.4}]
    }
    lay::port IREF [lsearch $ports IREF] 0 [expr {$iref_b - 0.4}] 0.8 [expr {$iref_b + 0.4}]
    foreach net {VGN DB0 DB1 DB2} {
        lappend reach($net,$low_y($net)) [expr {$width - 0.4}]
        lay::port $net [lsearch $ports $net] [expr {$width - 0.8}] [expr {$low_y($net) - 0.4}] $width [expr {$low_y($net) + 0.4}]
    }
    lay::port VSS 1 0 0 $width 2.0
    lay::port VDD 0 0 $rail_y $width $height

    # tracks span their connections
    lay::spans reach

    puts "dac1: [format %.2f $width] x [format %.2f $height] um"
}
