# Pass-gate latch

proc draw_latch_pg {} {
    lay::begin latch_pg

    # track heights: gate channel below the devices, drain channel above
    set gate_tracks {D Q CK QB CKB A B}
    set drain_tracks {A DQ Q VSS QB DQB B}
    set index 0
    foreach net $gate_tracks {
        set gate_y($net) [expr {2.8 + 0.6 * $index}]
        incr index
    }
    set row_y [expr {$gate_y([lindex $gate_tracks end]) + 0.7}]

    # devices: name w l ng drain gate source
    set nmos {
        MI2 0.5 0.13 1 A D VSS
        MI4 0.5 0.13 1 B A VSS
        MD2 4 0.13 2 DQ A VSS
        MT1 4 0.13 2 Q CK DQ
        MK2 0.3 0.5 1 QB Q VSS
        MK4 0.3 0.5 1 Q QB VSS
        MT3 4 0.13 2 QB CK DQB
        MD4 4 0.13 2 DQB B VSS
    }
    set pmos {
        MD3 12 0.13 4 DQB B VDD
        MT4 8 0.13 2 QB CKB DQB
        MK3 0.3 0.5 1 Q QB VDD
        MK1 0.3 0.5 1 QB Q VDD
        MT2 8 0.13 2 Q CKB DQ
        MD1 12 0.13 4 DQ A VDD
        MI3 1 0.13 1 B A VDD
        MI1 1 0.13 1 A D VDD
    }

    # place the NMOS group, then the PMOS group after the link columns
    set x 2.4
    set top $row_y
    foreach {name w l ng drain gate source} $nmos {
        lay::mos $name sg13_lv_nmos $x $row_y "" $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 0.8}]
        set top [expr {max($top, [lindex $box 3])}]
        set role($name) [list $drain $gate $source]
    }
    set nmos_right [expr {$x - 0.8}]
    set link_x [expr {$nmos_right + 1.2}]
    foreach net {A B Q QB} {
        set link($net) $link_x
        set link_x [expr {$link_x + 0.6}]
    }
    set x [expr {$link_x + 1.0}]
    set pmos_left $x
    foreach {name w l ng drain gate source} $pmos {
        lay::mos $name sg13_lv_pmos $x $row_y "" $w $l $ng
        set box [lay::bbox $name]
        set x [expr {[lindex $box 2] + 0.8}]
        set top [expr {max($top, [lindex $box 3])}]
        set role($name) [list $drain $gate $source]
    }
    set pmos_right [expr {$x - 0.8}]
    set width [expr {$pmos_right + 2.4}]

    # tap rows over each group and the drain channel above them
    set tap_y [expr {$top + 0.4}]
    set index 0
    foreach net $drain_tracks {
        set drain_y($net) [expr {$tap_y + 1.3 + 0.6 * $index}]
        incr index
    }
    set rail_y [expr {$drain_y([lindex $drain_tracks end]) + 0.7}]
    set height [expr {$rail_y + 2.0}]
    set drain_y(VDD) [expr {$rail_y + 1.0}]
    lay::tap p 0.8 $tap_y $nmos_right [expr {$tap_y + 0.46}]
    lay::tap n $pmos_left $tap_y [expr {$width - 0.8}] [expr {$tap_y + 0.46}]
    lay::rect nwell [expr {$pmos_left - 0.4}] [expr {$row_y - 0.4}] [expr {$width - 0.4}] [expr {$tap_y + 0.8}]

    # drains, sources and gates onto their tracks
    foreach name [array names role] {
        lassign $role($name) drain gate source
        lay::drains $name $drain_y($drain)
        lay::sources $name $drain_y($source)
        lay::gate $name $gate_y($gate)
        foreach {net y} [list $drain $drain_y($drain) $source $drain_y($source) $gate $gate_y($gate)] {
            lappend reach($net,$y) [lindex [lay::bbox $name] 0] [lindex [lay::bbox $name] 2]
        }
    }

    # links between the channels for nets that drive gates
    foreach net {A B Q QB} {
        lay::link $link($net) $gate_y($net) $drain_y($net)
        lappend reach($net,$gate_y($net)) $link($net)
        lappend reach($net,$drain_y($net)) $link($net)
    }

    # ports: inputs on the left, outputs on the right
    foreach net {D CK CKB} {
        lappend reach($net,$gate_y($net)) 0.4
        lay::port $net [lsearch {VDD VSS D CK CKB Q QB} $net] 0 [expr {$gate_y($net) - 0.4}] 0.8 [expr {$gate_y($net) + 0.4}]
    }
    foreach net {Q QB} {
        lappend reach($net,$drain_y($net)) [expr {$width - 0.4}]
        lay::port $net [lsearch {VDD VSS D CK CKB Q QB} $net] [expr {$width - 0.8}] [expr {$drain_y($net) - 0.4}] $width [expr {$drain_y($net) + 0.4}]
    }

    # both tracks of a complementary pair span the same length, for equal loads
    lay::pair_spans reach {Q QB DQ DQB} {gate_y drain_y}

    # tracks span their connections
    lay::spans reach VDD

    # supply rails, the VSS track and the tap rows
    lay::port VSS 1 0 0 $width 2.0
    lay::port VDD 0 0 $rail_y $width $height
    lay::track $drain_y(VSS) 0.8 [expr {$nmos_right + 0.15}]
    lay::rect m2 1.1 1.0 1.7 $drain_y(VSS)
    foreach y [list 1.0 $drain_y(VSS)] {
        lay::via 1.4 $y 2 3
    }
    lay::via 1.4 [expr {$tap_y + 0.23}] 1 2
    lay::rect m2 [expr {$width - 1.7}] [expr {$tap_y + 0.23}] [expr {$width - 1.1}] $drain_y(VDD)
    lay::via [expr {$width - 1.4}] [expr {$tap_y + 0.23}] 1 2
    lay::via [expr {$width - 1.4}] $drain_y(VDD) 2 3

    puts "latch_pg: [format %.2f $width] x [format %.2f $height] um"
}
