# s1_network layout

namespace eval s1net {
    variable pins {}
    variable terms
    variable reserved {}
    variable base 0.0
}

# Paint one rectangle in microns, with the common drawing procs
interp alias {} s1net::rect {} lay::rect

# Half cells are drawn with u growing away from the channel; row names the half
proc s1net::rrect {row layer x1 u1 x2 u2} {
    rect $layer $x1 $u1 $x2 $u2
}

# Make one kit device cell and keep its port labels
proc s1net::device {type params} {
    variable terms
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set p [sg13g2::${type}_check $p]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[info exists terms($name)]} {
        return $name
    }
    set saved [box values]
    cellname create $name
    pushstack $name
    if {[catch {sg13g2::${type}_draw $p} message]} {
        popstack
        error "generator $type failed: $message"
    }
    property library sg13g2
    property gencell $type
    property parameters $p
    select top cell
    set bbox [box values]
    if {[lindex $bbox 0] == [lindex $bbox 2] || [lindex $bbox 1] == [lindex $bbox 3]} {
        popstack
        error "generator $type drew an empty cell"
    }
    set labels [dict create]
    set count [port last]
    for {set i 1} {$i <= $count} {incr i} {
        set label [port $i name]
        findlabel $label
        set b [box values]
        dict set labels $label [list [lindex $b 0] [lindex $b 1]]
    }
    popstack
    eval "box values $saved"
    if {[dict size $labels] == 0} {
        error "generator $type gave no ports"
    }
    set terms($name) $labels
    return $name
}

# Place a device with its origin at (x, u); the lower row is mirrored
proc s1net::place {row name x u} {
    box values 0 0 0 0
    set inst [getcell $name child 0 0 parent ${x}um ${u}um]
    if {$inst eq ""} {
        error "could not place $name"
    }
    return $inst
}

proc s1net::term {name label} {
    variable terms
    if {![dict exists $terms($name) $label]} {
        error "$name has no port $label"
    }
    return [dict get $terms($name) $label]
}

# Vias as small stacks of contact squares; TopVia1 takes its own larger cut
proc s1net::via1 {x y} {lay::via $x $y 1 2 0.3}
proc s1net::via2 {x y} {lay::via $x $y 2 3 0.3}
proc s1net::via3 {x y} {lay::via $x $y 3 4 0.4}
proc s1net::via4 {x y} {lay::via $x $y 4 5 0.4}

proc s1net::via5 {x y} {
    rect m5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Record an M2 line from a device down to the channel edge of its row
proc s1net::pin {row net x u} {
    variable pins
    rrect $row m2 [expr {$x - 0.13}] $u [expr {$x + 0.13}] 0
    lappend pins [list $net $x $row]
}

# Keep device columns from overlapping
proc s1net::reserve {row x1 x2 what} {
    variable reserved
    foreach r $reserved {
        lassign $r rrow a b other
        if {$rrow eq $row && $x1 < $b && $x2 > $a} {
            error "$what overlaps $other in row $row"
        }
    }
    lappend reserved [list $row $x1 $x2 $what]
}

# Shift a device right until its lines keep clear of the lines already in its half
proc s1net::clear {row x offsets} {
    variable pins
    set taken [lsearch -all -inline -index 2 $pins $row]
    while {1} {
        set ok 1
        foreach offset $offsets {
            foreach p $taken {
                if {abs([lindex $p 1] - ($x + $offset)) < 0.6} {
                    set ok 0
                    break
                }
            }
            if {!$ok} break
        }
        if {$ok} {
            return $x
        }
        set x [expr {$x + 0.1}]
    }
}

# Resistor of n series segments from the body edge x, both ends on the channel side
proc s1net::resistor {row x w l n from to} {
    set name [device rppd [list w $w l $l nx $n bar 0 guard 0 vias 0]]
    set half [expr {$l / 2.0 + 0.43}]
    set u0 [expr {$half + 2.0}]
    set pitch [expr {$w + 0.48}]
    set first [expr {$x + $w / 2.0}]
    place $row $name [expr {$first + ($n - 1) * $pitch / 2.0}] $u0
    reserve $row $x [expr {$first + ($n - 1) * $pitch + $w / 2.0}] "resistor $from-$to"
    set head [expr {$l / 2.0 + 0.28}]

    # Join neighbouring segments at alternate ends
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$first + $i * $pitch}]
        set xb [expr {$xa + $pitch}]
        if {$i % 2 == 0} {
            set u [expr {$u0 + $head}]
        } else {
            set u [expr {$u0 - $head}]
        }
        rrect $row m1 $xa [expr {$u - 0.08}] $xb [expr {$u + 0.08}]
    }

    # Ends drop to the channel
    set ulow [expr {$u0 - $head}]
    foreach i [list 0 [expr {$n - 1}]] net [list $from $to] {
        set xe [expr {$first + $i * $pitch}]
        rrect $row m1 [expr {$xe - 0.13}] $ulow [expr {$xe + 0.13}] [expr {$ulow - 1.0}]
        via1 $xe [expr {$ulow - 0.85}]
        pin $row $net $xe [expr {$ulow - 0.85}]
    }
    return [expr {$first + ($n - 1) * $pitch + $w / 2.0}]
}

# MOS with n fingers of width w; gate contacts away from the channel
proc s1net::mos {row x type w n drain gate source} {
    set name [device $type [list w $w l 0.13 nf $n conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
    variable base
    set u0 [expr {$base + $w / 2.0 + 3.0}]
    if {$n == 1} {
        set offsets [list 0.4 1.0 1.51]
    } else {
        set offsets [list 0.4 [expr {1.0 + 2 * $n * 0.255 + 0.6}] 1.51]
    }
    set x [clear $row $x $offsets]
    set first [expr {$x + 1.0}]
    set x [expr {$first + $n * 0.255}]
    place $row $name $x $u0
    set labels [dict keys [set ::s1net::terms($name)]]
    set gy [lindex [term $name [lsearch -inline -glob $labels G*]] 1]
    set dlabel [lsearch -inline -glob $labels D*]
    set dy [lindex [term $name $dlabel] 1]
    set last [expr {$x + $n * 0.255}]
    set ucenter [expr {$u0 + $dy}]
    set ugate [expr {$u0 + $gy}]
    set ubottom [expr {$ucenter - $w / 2.0}]
    reserve $row [expr {$first - 1.0}] [expr {$last + 1.0}] "mos $drain $gate $source"

    # Gate to the left side
    set xg [expr {$first - 0.6}]
    rrect $row m1 [expr {$xg - 0.15}] [expr {$ugate - 0.09}] [expr {$last - 0.255}] [expr {$ugate + 0.09}]
    via1 $xg $ugate
    pin $row $gate $xg $ugate

    if {$n == 1} {
        # Drain and source strips run out below the diffusion
        set ud [expr {$ubottom - 0.5}]
        set us [expr {$ubottom - 1.2}]
        rrect $row m1 [expr {$first - 0.13}] $ucenter [expr {$first + 0.13}] [expr {$ud - 0.15}]
        via1 $first $ud
        pin $row $drain $first $ud
        rrect $row m1 [expr {$last - 0.13}] $ucenter [expr {$last + 0.13}] [expr {$us - 0.15}]
        via1 $last $us
        pin $row $source $last $us
        return [expr {$last + 1.0}]
    }

    # Drain strap above the middle, source strap below
    set ud [expr {$ucenter + $w / 4.0}]
    set us [expr {$ucenter - $w / 4.0}]
    set xd [expr {$last + 0.6}]
    for {set k 0} {$k <= $n} {incr k} {
        set xk [expr {$first + $k * 0.51}]
        if {$k % 2 == 0} {
            via1 $xk $ud
        } else {
            via1 $xk $us
        }
    }
    rrect $row m2 [expr {$first - 0.15}] [expr {$ud - 0.15}] [expr {$xd + 0.15}] [expr {$ud + 0.15}]
    pin $row $drain $xd $ud
    set xs1 [expr {$first + 0.51}]
    set xs2 [expr {$first + 0.51 * (2 * (($n - 1) / 2) + 1)}]
    rrect $row m2 [expr {$xs1 - 0.15}] [expr {$us - 0.15}] [expr {$xs2 + 0.15}] [expr {$us + 0.15}]
    pin $row $source $xs1 $us
    return [expr {$last + 1.0}]
}

# Substrate or well tie along a device group, joined to the channel at its left end
proc s1net::tie {row kind x1 x2 u net} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    variable base
    set xs [expr {$x1 + 1.0}]
    rrect $row $diffusion [expr {$xs - 0.07}] [expr {$u - 0.15}] [expr {$x2 + 0.07}] [expr {$u + 0.15}]
    rrect $row $contact $xs [expr {$u - 0.08}] $x2 [expr {$u + 0.08}]
    rrect $row m1 [expr {$x1 - 0.13}] [expr {$u - 0.13}] [expr {$x2 + 0.05}] [expr {$u + 0.13}]
    set ujoin [expr {$base + 1.0}]
    rrect $row m1 [expr {$x1 - 0.13}] [expr {$u - 0.13}] [expr {$x1 + 0.13}] $ujoin
    via1 $x1 $ujoin
    pin $row $net $x1 $ujoin
}

# Column of unit MIM capacitors; bottom plate leaves near the channel, top plate far
proc s1net::capacitors {row x count top bottom} {
    set w 5.21
    set name [device cap_cmim [list w $w l $w nx 1 ny $count tconnect 1 bconnect 1]]
    set pitch [expr {$w + 1.8}]
    set height [expr {($count - 1) * $pitch + $w + 1.2}]
    set u0 [expr {$height / 2.0 + 3.0}]
    place $row $name $x $u0
    reserve $row [expr {$x - $w / 2.0 - 0.6}] [expr {$x + $w / 2.0 + 0.6}] "capacitor $top-$bottom"
    set unear [expr {$u0 - $height / 2.0}]
    set ufar [expr {$u0 + $height / 2.0}]
    set firstunit [expr {$unear + 0.6 + $w / 2.0}]
    set lastunit [expr {$ufar - 0.6 - $w / 2.0}]

    # Bottom plate tab and stack down to Metal2
    set xb [expr {$x - 1.5}]
    rrect $row m5 [expr {$xb - 0.5}] [expr {$unear + 0.3}] [expr {$xb + 0.5}] [expr {$unear - 1.5}]
    set ub [expr {$unear - 1.2}]
    via4 $xb $ub
    via3 $xb $ub
    via2 $xb $ub
    pin $row $bottom $xb $ub

    # Top plate strap past the far end, stack down, Metal2 back under the column
    set xt [expr {$x + 1.5}]
    set ut [expr {$ufar + 1.8}]
    rrect $row m6 [expr {$x - 0.82}] $lastunit [expr {$x + 0.82}] [expr {$ut + 0.82}]
    via5 $xt $ut
    via4 $xt $ut
    via3 $xt $ut
    via2 $xt $ut
    pin $row $top $xt $ut
    return [expr {$x + $w / 2.0 + 0.6}]
}

# CDAC2 units share the VS bottom plate; each top plate leaves on its own stack
proc s1net::dac_capacitors {row x tops bottom} {
    set w 3.6
    set count [llength $tops]
    set name [device cap_cmim [list w $w l $w nx 1 ny $count tconnect 0 bconnect 1]]
    set pitch [expr {$w + 1.8}]
    set height [expr {($count - 1) * $pitch + $w + 1.2}]
    set u0 [expr {$height / 2.0 + 3.0}]
    place $row $name $x $u0
    set unear [expr {$u0 - $height / 2.0}]
    set xb [expr {$x - 1.0}]
    rrect $row m5 [expr {$xb - 0.5}] [expr {$unear + 0.3}] [expr {$xb + 0.5}] [expr {$unear - 1.5}]
    set ub [expr {$unear - 1.2}]
    via4 $xb $ub
    via3 $xb $ub
    via2 $xb $ub
    pin $row $bottom $xb $ub
    set edge [expr {$x + $w / 2.0 + 0.6}]
    set index 0
    foreach net $tops {
        set uc [expr {$unear + 0.6 + $w / 2.0 + $index * $pitch}]
        set xt [expr {$edge + 1.5 + $index * 0.8}]
        rrect $row m6 $x [expr {$uc - 0.82}] [expr {$xt + 0.82}] [expr {$uc + 0.82}]
        via5 $xt $uc
        via4 $xt $uc
        via3 $xt $uc
        via2 $xt $uc
        pin $row $net $xt $uc
        incr index
    }
    set right [expr {$edge + 1.5 + ($count - 1) * 0.8 + 1.0}]
    reserve $row [expr {$x - $w / 2.0 - 0.6}] $right "dac capacitors"
    return $right
}

# One differential half, drawn as its own cell
proc s1net::half {row s} {
    if {$s eq "P"} {
        set in INP
        set inx INN
        set vg VGP
        set v1 V1P
        set v1x V1N
        set vs VSP
        set bits {D0 D1 D2}
    } else {
        set in INN
        set inx INP
        set vg VGN
        set v1 V1N
        set v1x V1P
        set vs VSN
        set bits {DB0 DB1 DB2}
    }
    set ap AP$s
    set ff FF$s

    # Capacitor array, near symmetric about its middle so C_a, C_int and C_FF share one
    # centroid; C_int and its second half have eleven units, one column short by one,
    # and C_FF has ten
    set order {F2 A2 I2 F2 A I F F2 F2 F I A F2 I2 A2 F2}
    set counts {6 6 6 6 6 6 5 6 6 5 5 6 5 5 6 5}
    set x 4.0
    foreach kind $order count $counts {
        switch $kind {
            A  {set nets [list $ap $vg]}
            A2 {set nets [list $ap CAS$s]}
            I  {set nets [list $vg $v1x]}
            I2 {set nets [list $v1x CIS$s]}
            F  {set nets [list $ff VSS]}
            F2 {set nets [list $ff CFS$s]}
        }
        set x [expr {[capacitors $row [expr {$x + 0.6 + 3.205}] $count {*}$nets]}]
        if {$kind eq "A"} {
            set dac_start $x
        }
    }

    # CDAC2 units
    set tops {}
    foreach k {0 1 2} { lappend tops DRV$k$s }
    foreach k {0 1 2} { lappend tops DRB$k$s }
    set x [dac_capacitors $row [expr {$x + 3.0}] $tops $vs]

    # Resistors at the segment spacing, RDAC2 units between the R_FF and R_LF segments
    set x [resistor $row [expr {$x + 1.8}] 0.5 49.9 8 T0$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 0.5 49.9 4 T1$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 0.5 49.9 2 T2$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 0.5 43.01 8 DRV0$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 1 5.16 2 $in $ff]
    set x [resistor $row [expr {$x + 0.48}] 1 13.65 4 $ff $vs]
    set x [resistor $row [expr {$x + 0.48}] 0.5 43.01 8 DRV1$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 1 19.05 4 $v1 $vs]
    set x [resistor $row [expr {$x + 0.48}] 0.5 43.01 8 DRV2$s $vs]
    set x [resistor $row [expr {$x + 0.48}] 1 19.05 4 $in $vg]
    set x [resistor $row [expr {$x + 0.48}] 1 19.05 2 $inx $ap]

    # MOS groups in a band past the resistors and capacitors, their lines running down between them
    set passive_end $x
    set ::s1net::base 54.0
    set ::s1net::reserved {}

    # Static switches first, over the capacitors; the DAC2 drivers switch every cycle and
    # sit past the last column that holds a virtual-ground plate
    set x [clear $row 4.0 {0 1.0}]
    set x [expr {$x + 1.5}]
    set start $x
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 2 4 CAS$s MODE $vg]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 2 3 CIS$s MODE $vg]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 2 2 CFS$s MODE VSS]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 5 1 $ff TRIM0 T0$s]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 5 2 $ff TRIM1 T1$s]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 5 4 $ff TRIM2 T2$s]
    tie $row p [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VSS

    set x [clear $row [expr {$x + 1.5}] {0}]
    set x [expr {$x + 1.5}]
    set start $x
    set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 5 2 T0$s TRIMB0 $ff]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 5 4 T1$s TRIMB1 $ff]
    set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 5 8 T2$s TRIMB2 $ff]
    tie $row n [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VDD
    rrect $row nwell [expr {$start - 1.2}] [expr {$::s1net::base + 2.2}] [expr {$x + 0.6}] [expr {$::s1net::base + 12.6}]
    # Trim inverters, once, in the P half; their inputs are static too
    if {$s eq "P"} {
        set x [clear $row [expr {$x + 1.5}] {0}]
        set x [expr {$x + 1.5}]
        set start $x
        foreach k {0 1 2} {
            set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 0.3 1 TRIMB$k TRIM$k VSS]
        }
        tie $row p [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VSS
        set x [clear $row [expr {$x + 1.5}] {0}]
        set x [expr {$x + 1.5}]
        set start $x
        foreach k {0 1 2} {
            set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 0.6 1 TRIMB$k TRIM$k VDD]
        }
        tie $row n [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VDD
        rrect $row nwell [expr {$start - 1.2}] [expr {$::s1net::base + 2.2}] [expr {$x + 0.6}] [expr {$::s1net::base + 12.6}]
    }
    puts "s1_network $s: static switches end at x = $x, passives at $passive_end"

    # DAC2 drivers and mode gates
    set x [clear $row [expr {max($x, $dac_start) + 1.5}] {0}]
    set x [expr {$x + 1.5}]
    set start $x
    foreach k {0 1 2} d $bits {
        set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 1 1 DRV$k$s $d VSS]
        set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 1 1 DRB$k$s $d GM$k$s]
        set x [mos $row [expr {$x + 0.4}] sg13_lv_nmos 1 1 GM$k$s MODE VSS]
    }
    tie $row p [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VSS

    set x [clear $row [expr {$x + 1.5}] {0}]
    set x [expr {$x + 1.5}]
    set start $x
    foreach k {0 1 2} d $bits {
        set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 2 1 DRV$k$s $d VDD]
        set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 1 1 DRB$k$s $d VDD]
        set x [mos $row [expr {$x + 0.4}] sg13_lv_pmos 1 1 DRB$k$s MODE VDD]
    }
    tie $row n [expr {$start - 1.5}] $x [expr {$::s1net::base + 12.0}] VDD
    rrect $row nwell [expr {$start - 1.2}] [expr {$::s1net::base + 2.2}] [expr {$x + 0.6}] [expr {$::s1net::base + 12.6}]

    set ::s1net::base 0.0
    return [expr {max($x, $passive_end)}]
}

# Channel tracks on Metal3: lower-half nets in the bottom part, upper-half nets above them,
# nets whose spans do not overlap sharing a track. A net on both halves gets a track in each
# part, joined past the right end.
proc s1net::tracks {channel left right ports left_ports right_ports} {
    variable pins

    # Lines of one half must not share an x
    foreach row {down up} {
        set sorted [lsort -real -index 1 [lsearch -all -inline -index 2 $pins $row]]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] neta xa
            lassign [lindex $sorted $i] netb xb
            if {$xb - $xa < 0.5 && $neta ne $netb} {
                error "pins of $neta and $netb too close at x = $xa in row $row"
            }
        }
    }

    # Span of each net in each part
    set spans [dict create]
    foreach p $pins {
        lassign $p net x row
        set key [list $net $row]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] xmin xmax
            dict set spans $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    set joins {}
    dict for {key span} $spans {
        lassign $key net row
        if {$row eq "down" && [dict exists $spans [list $net up]]} {
            lappend joins $net
        }
    }
    set joins [lsort $joins]
    set xj [expr {$right - 2.0 - 0.6 * [llength $joins]}]
    set joinx [dict create]
    foreach net $joins {
        dict set joinx $net $xj
        set xj [expr {$xj + 0.6}]
    }
    dict for {key span} $spans {
        lassign $key net row
        lassign $span xmin xmax
        if {[dict exists $joinx $net]} {
            set xmax [expr {max($xmax, [dict get $joinx $net])}]
        }
        set main [expr {$row eq "down" || ![dict exists $spans [list $net down]]}]
        if {$main && [lsearch -exact $left_ports $net] >= 0} {
            set xmin [expr {$left + 0.15}]
        }
        if {$main && [lsearch -exact $right_ports $net] >= 0} {
            set xmax [expr {$right - 0.15}]
        }
        if {$net eq "VSS" || $net eq "VDD"} {
            set xmin [expr {min($xmin, 1.5)}]
        }
        dict set spans $key [list $xmin $xmax]
    }

    # Left-edge packing, part by part
    set rows {}
    foreach row {down up} {
        set keys [lsort -real -index 1 [lmap {key span} $spans {
            expr {[lindex $key 1] eq $row ? [list $key [lindex $span 0]] : [continue]}}]]
        set ends {}
        set members {}
        foreach entry $keys {
            set key [lindex $entry 0]
            lassign [dict get $spans $key] xmin xmax
            set placed 0
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 1.0 < $xmin} {
                    lset ends $i $xmax
                    lset members $i [concat [lindex $members $i] [list $key]]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend ends $xmax
                lappend members [list $key]
            }
        }

        # Port pads sit on the edges: tracks with pads on the same edge are kept apart
        set plain {}
        set padded {}
        foreach track $members {
            set edges {}
            foreach key $track {
                set net [lindex $key 0]
                if {[lsearch -exact $left_ports $net] >= 0 && [lindex [dict get $spans $key] 0] < $left + 1.0} {
                    lappend edges L
                }
                if {[lsearch -exact $right_ports $net] >= 0 && [lindex [dict get $spans $key] 1] > $right - 1.0} {
                    lappend edges R
                }
            }
            if {[llength $edges] == 0} {
                lappend plain $track
            } else {
                lappend padded [list $track $edges]
            }
        }
        set ordered {}
        set last {}
        set lefts [lsearch -all -inline -exact -index 1 $padded L]
        set others [lsearch -all -inline -not -exact -index 1 $padded L]
        while {[llength $lefts] + [llength $others] > 0} {
            foreach pool {lefts others} {
                upvar 0 $pool list
                if {[llength $list] == 0} continue
                set item [lindex $list 0]
                set list [lrange $list 1 end]
                lassign $item track edges
                set clash 0
                foreach edge $edges {
                    if {[lsearch -exact $last $edge] >= 0} {
                        set clash 1
                    }
                }
                if {$clash && [llength $plain] > 0} {
                    lappend ordered [list [lindex $plain 0] {}]
                    set plain [lrange $plain 1 end]
                } elseif {$clash} {
                    lappend ordered [list {} {}]
                }
                lappend ordered [list $track $edges]
                set last $edges
            }
        }
        foreach track $plain {
            lappend ordered [list $track {}]
        }
        lappend ordered [list {} {}]

        # Free tracks on both sides of the virtual grounds, V1 and the T-network node to keep coupling off them
        set spaced {}
        foreach entry $ordered {
            set quiet [expr {[lsearch -regexp [lmap key [lindex $entry 0] {lindex $key 0}] {^(VG|V1|FF)[PN]$}] >= 0}]
            if {$quiet} {
                lappend spaced [list {} {}] $entry [list {} {}]
            } else {
                lappend spaced $entry
            }
        }
        set rows [concat $rows $spaced]
    }

    # Heights at one pitch
    set heights [dict create]
    set yt 0.0
    foreach entry $rows {
        set yt [expr {$yt + 0.6}]
        foreach key [lindex $entry 0] {
            dict set heights $key $yt
        }
    }
    set rows [lsearch -all -inline -not -exact -index 0 $rows {}]
    if {$channel == 0} {
        return [list [expr {$yt + 0.6}] [llength $rows] [llength $joins]]
    }

    # Lines onto the tracks, the tracks, and the joins
    set ::s1net::trackheight [dict create]
    foreach p $pins {
        lassign $p net x row
        set yt [dict get $heights [list $net $row]]
        if {$row eq "up"} {
            rect m2 [expr {$x - 0.13}] $channel [expr {$x + 0.13}] [expr {$yt - 0.15}]
        } else {
            rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$yt + 0.15}]
        }
        via2 $x $yt
    }
    dict for {key span} $spans {
        lassign $span xmin xmax
        set yt [dict get $heights $key]
        rect m3 [expr {$xmin - 0.15}] [expr {$yt - 0.15}] [expr {$xmax + 0.15}] [expr {$yt + 0.15}]
        set net [lindex $key 0]
        if {[lindex $key 1] eq "down" || ![dict exists $::s1net::trackheight $net]} {
            dict set ::s1net::trackheight $net $yt
        }
    }
    dict for {net xj} $joinx {
        set ylow [dict get $heights [list $net down]]
        set yhigh [dict get $heights [list $net up]]
        rect m2 [expr {$xj - 0.13}] [expr {$ylow - 0.15}] [expr {$xj + 0.13}] [expr {$yhigh + 0.15}]
        via2 $xj $ylow
        via2 $xj $yhigh
    }
    return [list $channel [llength $rows] [llength $joins]]
}


proc draw_s1_network {} {
    set left {INP INN TRIM0 TRIM1 TRIM2 MODE}
    set right {VGP VGN V1P V1N VSP VSN D0 D1 D2 DB0 DB1 DB2}
    units microns

    # Halves, P below the channel and N above, mirror images of each other
    set ::s1net::pins {}
    foreach cell {s1_network_p s1_network_n} side {P N} row {down up} {
        cellname create $cell
        load $cell
        set ::s1net::reserved {}
        set end($side) [s1net::half $row $side]
        select top cell
        set bbox($side) [box values]
    }
    set ports [concat $left $right VDD VSS]
    set right_edge [expr {max($end(P), $end(N)) + 3.0}]
    lassign [s1net::tracks 0 0.0 $right_edge $ports $left $right] channel count joins
    set right_edge [expr {$right_edge + 0.6 * $joins}]
    puts "s1_network: $count tracks on a channel of $channel um"

    cellname create s1_network
    load s1_network
    box values 0 0 0 0
    getcell s1_network_p v child 0 0 parent 0 0
    box values 0 0 0 0
    getcell s1_network_n child 0 0 parent 0 ${channel}um
    set left_edge 0.0
    set left_lines {}
    set right_lines {}
    foreach net $left { lappend left_lines $net }
    foreach net $right { lappend right_lines $net }

    # Left-port tracks reach the left edge, right-port tracks the right edge
    s1net::tracks $channel $left_edge $right_edge $ports $left $right
    foreach net $left {
        set yt [dict get $::s1net::trackheight $net]
        lay::port $net [lsearch $ports $net] $left_edge [expr {$yt - 0.4}] [expr {$left_edge + 0.8}] [expr {$yt + 0.4}]
    }
    foreach net $right {
        set yt [dict get $::s1net::trackheight $net]
        lay::port $net [lsearch $ports $net] [expr {$right_edge - 0.8}] [expr {$yt - 0.4}] $right_edge [expr {$yt + 0.4}]
    }

    # Supply rails along the bottom and top edges, joined to their tracks at the left
    set bottom [expr {-[lindex $bbox(P) 3] - 1.0}]
    set top [expr {$channel + [lindex $bbox(N) 3] + 1.0}]
    lay::port VSS [lsearch $ports VSS] $left_edge [expr {$bottom - 2.0}] $right_edge $bottom
    lay::port VDD [lsearch $ports VDD] $left_edge $top $right_edge [expr {$top + 2.0}]
    set yss [dict get $::s1net::trackheight VSS]
    set ydd [dict get $::s1net::trackheight VDD]
    s1net::rect m2 1.37 [expr {$bottom - 1.0}] 1.63 [expr {$yss + 0.15}]
    s1net::via2 1.5 $yss
    s1net::via2 1.5 [expr {$bottom - 1.0}]
    s1net::rect m2 2.37 [expr {$ydd - 0.15}] 2.63 [expr {$top + 1.0}]
    s1net::via2 2.5 $ydd
    s1net::via2 2.5 [expr {$top + 1.0}]
    puts "s1_network: [expr {$right_edge - $left_edge}] x [expr {$top - $bottom + 4.0}] um"
}
