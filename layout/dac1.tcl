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

proc dac1_resistor_width {w l segments} {
    lay::place rppd probe 0 -100 "" w $w l $l nx $segments m 1 bar 0 guard 1 snake 0 vias 0
    set box [lay::instance_box probe]
    magic::select clear
    magic::select cell probe
    magic::delete
    return [expr {[lindex $box 2] - [lindex $box 0]}]
}

proc draw_dac1 {} {
    lay::begin dac1
    set ports {VDD VSS VGP VGN D0 D1 D2 DB0 DB1 DB2 IREFIN}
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
    set filter_width [dac1_resistor_width 0.5 32 24]
    set core_width [expr {$left + $array_width + $shift + 3.3}]
    set width [expr {$core_width + $filter_width + 2.5}]
    set center [expr {$left + ($array_width + $shift) / 2.0}]

    # sinks, interleaved about the centre
    set sinks {}
    foreach name {MKP1 MKN1 MKP2 MKN2 MND1 MND2 MKN3 MKP3 MKN4 MKP4} {
        if {[string match MND* $name]} {
            lappend sinks $name 8 1 1
        } else {
            lappend sinks $name 9.6 1 1
        }
    }
    set sink_width [dac1_width $sinks sg13_lv_nmos 0.6]
    set sink_y 3.3
    lassign [dac1_row $sinks sg13_lv_nmos [expr {$center - $sink_width / 2.0}] $sink_y "" 0.6] sink_right sink_top
    set gate_y(NBD) 2.8
    set ptap_y [expr {$sink_top + 0.4}]

    # sink degeneration: RKP and RND left of the sinks, RKN mirrored on the right
    set sink_left [expr {$center - $sink_width / 2.0}]
    set degeneration {RND 1 6 8 SND RKP 1 5 4 SKP}
    set x [expr {$sink_left - 1.5}]
    foreach {name w l segments net} $degeneration {
        set x [expr {$x - [dac1_resistor_width $w $l $segments]}]
        set ends($name) [lay::resistor $name $x $sink_y $w $l $segments]
        set x [expr {$x - 1.0}]
        set degeneration_net($name) $net
    }
    set ends(RKN) [lay::resistor RKN [expr {$sink_right + 1.5}] $sink_y 1 5 4]
    set degeneration_net(RKN) SKN

    # sink drains and the switch gates share one channel
    set y [expr {$ptap_y + 1.3}]
    foreach net {VSS SKP SND SKN VGP NBD VGN D0 DB0 D1 DB1 D2 DB2} {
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
    set irin_b [expr {[lindex $dummy_box 3] + 0.7}]
    set iref_b [expr {$irin_b + 0.6}]
    set row_b_y [expr {$iref_b + 0.5}]
    set entries {}
    foreach name $row_b {
        lappend entries $name 15 7.5 1
    }
    lassign [dac1_row $entries sg13_lv_pmos $left $row_b_y "" 0.4] array_right row_b_top

    # drain channel between the rows
    set y [expr {$row_b_top + 0.7}]
    foreach net {VDD NU0 NU1 NU2 NBD IREFIN} {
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
    set irin_a [expr {$iref_a + 0.6}]
    lay::mos DUMH sg13_lv_pmos [lindex $dummy_box 0] [expr {$irin_a + 0.5}] "" $dummy_ng 7.5 $dummy_ng
    set dummy_top [lindex [lay::bbox DUMH] 3]
    set rail_y [expr {$dummy_top + 0.3}]
    set height [expr {$rail_y + 2.0}]
    set ntap_high [expr {$rail_y + 0.77}]
    lay::tie DUMH [expr {$ntap_high + 0.23}]

    # unit connections
    # the reference diode's gate stays on IREFIN, every other gate in the rows is on
    # the filtered line IREF, the edge dummies as part of its capacitance
    set drain_net {MREF IREFIN MU0 NU0 MU1 NU1 MU2 NU2 MR2 NBD DUMA1 VDD DUMA2 VDD DUMB1 VDD DUMB2 VDD}
    foreach name [concat $row_a $row_b] {
        set base [lindex [split $name _] 0]
        set net [dict get $drain_net $base]
        lay::drains $name $mid_y($net)
        lay::sources $name $mid_y(VDD)
        set row [expr {[lsearch $row_a $name] >= 0 ? "a" : "b"}]
        set gate_track [expr {$base eq "MREF" ? [set irin_$row] : [set iref_$row]}]
        lay::gate $name $gate_track
        set box [lay::bbox $name]
        lappend reach($net,$mid_y($net)) [lindex $box 0] [lindex $box 2]
        lappend reach(VDD,$mid_y(VDD)) [lindex $box 0] [lindex $box 2]
        set gate_net [expr {$base eq "MREF" ? "IREFIN" : "IREF"}]
        lappend reach($gate_net,$gate_track) [lindex $box 0] [lindex $box 2]
    }
    lappend reach(IREFIN,$irin_b) 0.4
    lappend reach(IREF,$iref_a) [expr {$left - 0.5}]
    lappend reach(IREF,$iref_b) [expr {$left - 0.5}]

    # sink and switch connections
    set role {MKP VGP MKN VGN MND NBD}
    set degenerated {MKP SKP MKN SKN MND SND}
    foreach {name w l ng} $sinks {
        set net [dict get $role [string range $name 0 2]]
        set source [dict get $degenerated [string range $name 0 2]]
        lay::drains $name $low_y($net)
        lay::sources $name $low_y($source)
        lay::gate $name $gate_y(NBD)
        set box [lay::bbox $name]
        lappend reach($net,$low_y($net)) [lindex $box 0] [lindex $box 2]
        lappend reach($source,$low_y($source)) [lindex $box 0] [lindex $box 2]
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

    # degeneration resistors: the first end to the source track, the last to VSS
    foreach name {RND RKP RKN} {
        foreach point $ends($name) net [list $degeneration_net($name) VSS] {
            lassign $point x y
            if {$y > $sink_y + 5.0} {
                lay::riser $x $y $low_y($net)
                lappend reach($net,$low_y($net)) $x
            } else {
                lay::rect m2 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] $y
                lay::via $x 1.0 2 3
            }
        }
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
    set x [expr {$core_width - 1.5}]
    lay::link $x $low_y(VGN) $switch_track(VGN)
    lappend reach(VGN,$low_y(VGN)) $x
    lappend reach(VGN,$switch_track(VGN)) $x
    set x [expr {$core_width - 2.1}]
    lay::link $x $irin_b $mid_y(IREFIN)
    lay::link $x $mid_y(IREFIN) $irin_a
    foreach y [list $irin_b $mid_y(IREFIN) $irin_a] {
        lappend reach(IREFIN,$y) $x
    }

    # reference filter right of the rows and outside their well, its ends up to the two gate lines above row A
    set x [expr {$core_width + 1.0}]
    lassign [lay::resistor RF $x $row_b_y 0.5 32 24] first last
    lay::riser [lindex $first 0] [lindex $first 1] $irin_a
    lappend reach(IREFIN,$irin_a) [lindex $first 0]
    lay::riser [lindex $last 0] [lindex $last 1] $iref_a
    lappend reach(IREF,$iref_a) [lindex $last 0]
    lay::link [expr {$left - 0.5}] $iref_b $iref_a
    set x [expr {$core_width - 2.7}]
    lay::rect m2 [expr {$x - 0.1}] [expr {$ntap_switch + 0.23}] [expr {$x + 0.1}] [expr {$rail_y + 1.0}]
    lay::via $x [expr {$ntap_switch + 0.23}] 1 2
    lay::via $x [expr {$ntap_low + 0.23}] 1 2
    lay::via $x $mid_y(VDD) 2 3
    lay::via $x [expr {$rail_y + 1.0}] 2 3
    lappend reach(VDD,$mid_y(VDD)) $x

    # tap rows and wells
    lay::tap p 1.2 $ptap_y [expr {$core_width - 3.3}] [expr {$ptap_y + 0.46}]
    lay::tap n $left $ntap_switch [expr {$core_width - 2.4}] [expr {$ntap_switch + 0.46}]
    lay::tap n $left $ntap_low [expr {$core_width - 2.4}] [expr {$ntap_low + 0.46}]
    lay::tap n $left $ntap_high [expr {$core_width - 3.3}] [expr {$ntap_high + 0.46}]
    lay::rect nwell [expr {$left - 0.4}] [expr {$switch_y - 0.4}] [expr {$core_width - 2.0}] [expr {$ntap_high + 0.8}]
    for {set x [expr {$left + 0.4}]} {$x < $core_width - 3.5} {set x [expr {$x + 4.0}]} {
        lay::via $x [expr {$ntap_high + 0.23}] 1 3
    }

    # ports
    foreach net {VGP D0 D1 D2} {
        lappend reach($net,$low_y($net)) 0.4
        lay::port $net [lsearch $ports $net] 0 [expr {$low_y($net) - 0.4}] 0.8 [expr {$low_y($net) + 0.4}]
    }
    lay::port IREFIN [lsearch $ports IREFIN] 0 [expr {$irin_b - 0.4}] 0.8 [expr {$irin_b + 0.4}]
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
