# Two-stage Miller OTA

proc draw_ota {} {
    lay::begin ota
    set ports {VDD VSS INP INN OUTP OUTN SENP SENN VCMO IBIAS MODE}

    # channels from the bottom: NMOS gates, NMOS drains, PMOS gates, PMOS drains
    set nmos_gate {VCMO X1 SENP NB MODE NBC SENN X2}
    set nmos_drain {VSS NB NBC CMP CMTA CMTB S1 X1 W1 OUTP OUTN W2 X2 S2 CMTC CMTD CMD}
    set pmos_gate {INP CMP INN CMD IBIAS}
    set pmos_drain {TAIL NB NBC IBIAS CMD X1 CMP X2 OUTP CMTA OUTN CMTB Z1 SENP W1 CMTC SENN CMTD Z2 W2}
    set links {VSS X1 NB NBC CMP CMTA CMTB CMTC CMTD CMD OUTP SENP SENN OUTN W1 W2 IBIAS X2 VDD}

    # tracks and links at a wide pitch, because coupling between them costs integrator margin
    set pitch 0.9
    set x 1.6
    foreach net $links {
        set link($net) $x
        set x [expr {$x + $pitch}]
    }
    set left [expr {$x + 0.6}]

    # devices: name w l ng drain gate source
    set nmos {
        M15 16 2 4 NB NB VSS
        M16 0.45 1.4 1 NBC NBC VSS
        M13A 4 2 1 CMTA NB VSS
        M9P 2 0.5 1 CMP VCMO CMTA
        M10P 2 0.5 1 CMD SENP CMTB
        M13B 4 2 1 CMTB NB VSS
        M3 40 2 10 S1 NB VSS
        M3C 10 0.5 2 X1 NBC S1
        MW1 12 0.13 3 W1 MODE X1
        M5_1 9 2 3 OUTP X1 VSS
        M6_1 9 2 3 OUTN X2 VSS
        M6_2 9 2 3 OUTN X2 VSS
        M5_2 9 2 3 OUTP X1 VSS
        MW2 12 0.13 3 W2 MODE X2
        M4C 10 0.5 2 X2 NBC S2
        M4 40 2 10 S2 NB VSS
        M13C 4 2 1 CMTC NB VSS
        M9N 2 0.5 1 CMP VCMO CMTC
        M10N 2 0.5 1 CMD SENN CMTD
        M13D 4 2 1 CMTD NB VSS
    }
    set pmos {
        M14 8 1 2 NB IBIAS VDD
        MB 8 1 2 IBIAS IBIAS VDD
        M17 3 1 1 NBC IBIAS VDD
        M11 4 1 1 CMP CMP VDD
        M7_1 50 2 5 OUTP IBIAS VDD
        M8_1 50 2 5 OUTN IBIAS VDD
        M8_2 50 2 5 OUTN IBIAS VDD
        M7_2 50 2 5 OUTP IBIAS VDD
        M12 4 1 1 CMD CMD VDD
        MTC 16 1 4 TAIL CMD VDD
        MT 23.2 1 6 TAIL IBIAS VDD
    }
    set pair {
        M1_1 14.4 0.6 3 X1 INP TAIL
        M2_1 14.4 0.6 3 X2 INN TAIL
        M2_2 14.4 0.6 3 X2 INN TAIL
        M1_2 14.4 0.6 3 X1 INP TAIL
    }

    # NMOS row over its gate channel
    set index 0
    foreach net $nmos_gate {
        set nmos_gate_y($net) [expr {2.8 + $pitch * $index}]
        incr index
    }
    set row_y [expr {$nmos_gate_y([lindex $nmos_gate end]) + 0.7}]
    set x $left
    set top $row_y
    foreach {name w l ng drain gate source} $nmos {
        # a narrow device's gate riser needs more room from its neighbours
        set narrow [expr {$w / $ng < 0.45 ? 0.6 : 0.0}]
        set x [expr {$x + $narrow}]
        lay::mos $name sg13_lv_nmos $x $row_y "" $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 0.6 + $narrow}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    set nmos_right [expr {$x - 0.6}]
    set ptap_y [expr {$top + 0.4}]

    # NMOS drain channel, then the PMOS gate channel above it
    set y [expr {$ptap_y + 1.3}]
    foreach net $nmos_drain {
        set nmos_drain_y($net) $y
        set y [expr {$y + $pitch}]
    }
    foreach net $pmos_gate {
        set pmos_gate_y($net) $y
        set y [expr {$y + $pitch}]
    }

    # PMOS row: supply well, then the input pair in a well of its own
    set pmos_y [expr {$y + 0.2}]
    set x $left
    set top $pmos_y
    foreach {name w l ng drain gate source} $pmos {
        lay::mos $name sg13_lv_pmos $x $pmos_y "" $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 0.4}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    set supply_right [expr {$x - 0.4}]
    set x [expr {$supply_right + 3.0}]
    set pair_left $x
    foreach {name w l ng drain gate source} $pair {
        lay::mos $name sg13_lv_pmos $x $pmos_y "" $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 0.4}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    set pair_right [expr {$x - 0.4}]
    set ntap_y [expr {$top + 0.3}]

    # resistors right of the transistors, mirrored about their centre
    set resistors {
        RZ1 1 10 1 OUTP Z1
        RDP 0.5 25 6 CMTA CMTB
        RDN 0.5 25 6 CMTC CMTD
        RZ2 1 10 1 Z2 OUTN
    }
    set x [expr {max($nmos_right, $pair_right) + 2.5}]
    set resistor_left $x
    set resistor_y [expr {$ptap_y + 1.0}]
    set resistor_top $resistor_y
    foreach {name w l segments first last} $resistors {
        set ends($name) [lay::resistor $name $x $resistor_y $w $l $segments]
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 1.0}]
        set resistor_top [expr {max($resistor_top, [lindex $box 3])}]
    }
    set resistor_right [expr {$x - 1.0}]

    # PMOS drain channel above the taps, the resistors and the capacitors
    set y [expr {max($ntap_y + 1.3, $resistor_top + 1.5)}]
    foreach net $pmos_drain {
        set pmos_drain_y($net) $y
        set y [expr {$y + $pitch}]
    }
    set rail_y [expr {$y + 0.4}]
    set height [expr {$rail_y + 2.0}]
    set pmos_drain_y(VDD) [expr {$rail_y + 1.0}]

    # capacitors over the resistors, each plate up to its own track
    set caps {
        CM1 10.6 Z1 W1
        CC1 15 Z1 X1
        CC2 15 Z2 X2
        CM2 10.6 Z2 W2
    }
    set cap_top [expr {$pmos_drain_y(TAIL) - 1.3}]
    set span 0
    foreach {name size top_net bottom_net} $caps {
        set span [expr {$span + $size + 1.2 + 2.5}]
    }
    set x [expr {($resistor_left + $resistor_right) / 2.0 - ($span - 2.5) / 2.0}]
    foreach {name size top_net bottom_net} $caps {
        set plate [expr {$size + 1.2}]
        set top_point [list [expr {$x + 1.5}] $pmos_drain_y($top_net)]
        set bottom_point [list [expr {$x + $plate - 1.0}] $pmos_drain_y($bottom_net)]
        lay::cap $name $x [expr {$cap_top - $plate}] $size $size $top_point $bottom_point
        lappend reach($top_net,$pmos_drain_y($top_net)) [lindex $top_point 0]
        lappend reach($bottom_net,$pmos_drain_y($bottom_net)) [lindex $bottom_point 0]
        set x [expr {$x + $plate + 2.5}]
    }
    set width [expr {max($x - 2.5, $resistor_right) + 1.5}]

    # resistor ends onto their tracks, a lower end round the outer side
    foreach {name w l segments first last} $resistors {
        foreach point $ends($name) net [list $first $last] {
            lassign $point x y
            set track $pmos_drain_y($net)
            if {$segments % 2 == 0 || $point eq [lindex $ends($name) 0]} {
                lay::riser $x $y $track
            } else {
                lassign [lay::bbox $name] x1 y1 x2 y2
                set side [expr {$name eq "RZ1" ? $x1 - 0.6 : $x2 + 0.6}]
                lay::path [list $x $y $x [expr {$y1 - 0.6}] $side [expr {$y1 - 0.6}] $side $track]
                lay::via $side $track 2 3
                set x $side
            }
            lappend reach($net,$track) $x
        }
    }

    # transistor terminals onto their tracks
    foreach {name w l ng drain gate source} $nmos {
        lay::drains $name $nmos_drain_y($drain)
        lay::sources $name $nmos_drain_y($source)
        lay::gate $name $nmos_gate_y($gate)
        set box [lay::bbox $name]
        foreach {net y} [list $drain $nmos_drain_y($drain) $source $nmos_drain_y($source) $gate $nmos_gate_y($gate)] {
            lappend reach($net,$y) [lindex $box 0] [lindex $box 2]
        }
    }
    foreach {name w l ng drain gate source} [concat $pmos $pair] {
        lay::drains $name $pmos_drain_y($drain)
        lay::sources $name $pmos_drain_y($source)
        lay::gate $name $pmos_gate_y($gate)
        set box [lay::bbox $name]
        foreach {net y} [list $drain $pmos_drain_y($drain) $source $pmos_drain_y($source) $gate $pmos_gate_y($gate)] {
            lappend reach($net,$y) [lindex $box 0] [lindex $box 2]
        }
    }

    # links between channels on the left
    foreach net {NB NBC X1 X2 CMTA CMTB CMTC CMTD CMP CMD OUTP OUTN SENP SENN W1 W2 IBIAS} {
        set ys {}
        foreach table {nmos_gate_y nmos_drain_y pmos_gate_y pmos_drain_y} {
            if {[info exists ${table}($net)]} {
                lappend ys [set ${table}($net)]
            }
        }
        set ys [lsort -real $ys]
        for {set index 0} {$index < [llength $ys] - 1} {incr index} {
            lay::link $link($net) [lindex $ys $index] [lindex $ys [expr {$index + 1}]]
        }
        foreach y $ys {
            lappend reach($net,$y) $link($net)
        }
    }

    # supply links, tap rows and wells
    lay::link $link(VSS) 1.0 $nmos_drain_y(VSS)
    lappend reach(VSS,$nmos_drain_y(VSS)) $link(VSS)
    lay::tap p [expr {$link(VSS) - 0.3}] $ptap_y $nmos_right [expr {$ptap_y + 0.46}]
    lay::via $link(VSS) [expr {$ptap_y + 0.23}] 1 2
    lay::tap n [expr {$link(VDD) - 0.3}] $ntap_y $supply_right [expr {$ntap_y + 0.46}]
    lay::rect m2 [expr {$link(VDD) - 0.1}] [expr {$ntap_y + 0.23}] [expr {$link(VDD) + 0.1}] $pmos_drain_y(VDD)
    lay::via $link(VDD) [expr {$ntap_y + 0.23}] 1 2
    lay::via $link(VDD) $pmos_drain_y(VDD) 2 3
    lay::rect nwell [expr {$link(VDD) - 0.7}] [expr {$pmos_y - 0.4}] [expr {$supply_right + 0.4}] [expr {$ntap_y + 0.8}]
    lay::tap n $pair_left $ntap_y [expr {$pair_right + 1.0}] [expr {$ntap_y + 0.46}]
    lay::rect nwell [expr {$pair_left - 0.4}] [expr {$pmos_y - 0.4}] [expr {$pair_right + 1.4}] [expr {$ntap_y + 0.8}]
    set x [expr {$pair_right + 0.7}]
    lay::via $x [expr {$ntap_y + 0.23}] 1 2
    lay::riser $x [expr {$ntap_y + 0.23}] $pmos_drain_y(TAIL)
    lappend reach(TAIL,$pmos_drain_y(TAIL)) $x

    # ports on the left edge
    foreach {net y} [list VCMO $nmos_gate_y(VCMO) INP $pmos_gate_y(INP) INN $pmos_gate_y(INN) \
            IBIAS $pmos_gate_y(IBIAS) OUTP $pmos_drain_y(OUTP) OUTN $pmos_drain_y(OUTN) \
            SENP $pmos_drain_y(SENP) SENN $pmos_drain_y(SENN) MODE $nmos_gate_y(MODE)] {
        lappend reach($net,$y) 0.4
        lay::port $net [lsearch $ports $net] 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]
    }
    lay::port VSS 1 0 0 $width 2.0
    lay::port VDD 0 0 $rail_y $width $height

    # both tracks of a differential pair span the same length, for equal loads
    lay::pair_spans reach {X1 X2 OUTP OUTN SENP SENN S1 S2 W1 W2 Z1 Z2} {nmos_gate_y nmos_drain_y pmos_drain_y}

    # tracks span their connections
    lay::spans reach VDD

    puts "ota: [format %.2f $width] x [format %.2f $height] um"
}
