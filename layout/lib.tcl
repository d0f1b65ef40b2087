# Common drawing procs

namespace eval lay {
    variable directory [file dirname [file normalize [info script]]]
    variable grid 0.005
    variable track_width 0.3
    variable pad 0.3
    variable stack_pad 0.4
    variable device
    array set device {}
}

proc lay::fail {message} {
    error "layout: $message"
}

# Snap a coordinate to the manufacturing grid
proc lay::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lay::area {x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    magic::box values $xa $ya $xb $yb
}

proc lay::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Start an empty cell and make it the edit cell
proc lay::begin {cell} {
    magic::load $cell
    magic::units microns
    magic::snap internal
}

# Find a label inside an instance
proc lay::label_at {instance label} {
    magic::box values -9999 -9999 -9999 -9999
    magic::goto $instance/$label
    set found [magic::box values]
    if {[lindex $found 0] == -9999} {
        return {}
    }
    return [list [expr {([lindex $found 0] + [lindex $found 2]) / 2.0}] \
        [expr {([lindex $found 1] + [lindex $found 3]) / 2.0}]]
}

proc lay::instance_box {instance} {
    magic::select clear
    magic::select cell $instance
    set values [magic::box values]
    magic::select clear
    return $values
}

# Generate a kit device and move its lower-left corner to x y
#
# magic::gencell only prints a generator's error, so the cell is checked too.
# Flip "v" turns the device upside down first.
proc lay::place {type name x y flip args} {
    magic::box values 0 0 0 0
    if {[catch {magic::gencell sg13g2::$type $name {*}$args} message]} {
        fail "generator sg13g2::$type failed for $name: $message"
    }
    if {[magic::instance list celldef $name] eq ""} {
        fail "generator sg13g2::$type drew no cell for $name"
    }
    if {$flip eq "v"} {
        magic::select clear
        magic::select cell $name
        magic::upsidedown
    } elseif {$flip ne ""} {
        fail "unknown flip $flip for $name"
    }
    set bbox [instance_box $name]
    if {[lindex $bbox 2] - [lindex $bbox 0] <= 0 || [lindex $bbox 3] - [lindex $bbox 1] <= 0} {
        fail "device $name came out empty"
    }
    magic::select clear
    magic::select cell $name
    magic::move [expr {$x - [lindex $bbox 0]}]um [expr {$y - [lindex $bbox 1]}]um
    magic::select clear
}

# Place a kit MOSFET with its lower-left corner at x y
#
# Sizes follow the schematic (w is the total width over ng fingers). The
# gates are joined and contacted at the bottom only, so drain and source
# strips can leave upwards on Metal2. The gate contact sits further out than
# the generator's default, because its Metal1 and Metal2 come too close to
# the strips of narrow fingers. Flip "v" turns the device upside down.
proc lay::mos {name type x y flip w l ng} {
    variable device
    set finger [expr {double($w) / $ng}]
    place $type $name $x $y $flip w $finger l $l nf $ng m 1 guard 0 topc 0 botc 1 \
        conn_gates 1 full_metal 1 gate_to_polycont 0.34

    # locate the strips from the first drain and source labels
    if {$ng == 1} {
        set drain [label_at $name D]
        set source [label_at $name S]
    } else {
        set drain [label_at $name D0]
        set source [label_at $name S1]
    }
    set gate [label_at $name G]
    if {$drain eq {} || $source eq {} || $gate eq {}} {
        fail "device $name has no drain, source or gate label"
    }
    set device($name,x0) [lindex $drain 0]
    set device($name,pitch) [expr {[lindex $source 0] - [lindex $drain 0]}]
    set device($name,y) [lindex $drain 1]
    set device($name,gate) $gate
    set device($name,ng) $ng
    set device($name,box) [instance_box $name]

    # lengthen the strips of narrow fingers away from the gate for Metal1 area
    if {$finger < 0.45} {
        set reach [expr {[lindex $drain 1] > [lindex $gate 1] ? 0.45 : -0.45}]
        for {set index 0} {$index <= $ng} {incr index} {
            set x [strip_x $name $index]
            rect m1 [expr {$x - 0.1}] [lindex $drain 1] [expr {$x + 0.1}] [expr {[lindex $drain 1] + $reach}]
        }
    }
    return $name
}

proc lay::bbox {name} {
    variable device
    return $device($name,box)
}

proc lay::strip_x {name index} {
    variable device
    return [expr {$device($name,x0) + $index * $device($name,pitch)}]
}

# Drop a via stack between two metals (1 to 5) at a point
proc lay::via {x y from to {pad {}}} {
    if {$pad eq ""} {
        set pad [expr {$to - $from > 1 ? $lay::stack_pad : $lay::pad}]
    }
    set half [expr {$pad / 2.0}]
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Run a Metal2 riser from a strip or gate contact to a Metal3 track
proc lay::riser {x y0 y1} {
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    via $x $y1 2 3
}

# Join drains (even strips), sources (odd strips) or the gate to a track
proc lay::drains {name y} {
    variable device
    for {set index 0} {$index <= $device($name,ng)} {incr index 2} {
        riser [strip_x $name $index] $device($name,y) $y
    }
}

proc lay::sources {name y} {
    variable device
    for {set index 1} {$index <= $device($name,ng)} {incr index 2} {
        riser [strip_x $name $index] $device($name,y) $y
    }
}

proc lay::gate {name y} {
    variable device
    set point $device($name,gate)
    riser [lindex $point 0] [lindex $point 1] $y
}

# Short every strip and the gate of a dummy to a Metal1 row at height y
proc lay::tie {name y} {
    variable device
    tie_gate $name 0
    for {set index 0} {$index <= $device($name,ng)} {incr index} {
        set x [strip_x $name $index]
        rect m1 [expr {$x - 0.1}] $device($name,y) [expr {$x + 0.1}] $y
    }
}

# Join the gate of a dummy to one of its strips on Metal1
proc lay::tie_gate {name index} {
    variable device
    set gate $device($name,gate)
    set x [strip_x $name $index]
    set side [expr {$x > [lindex $gate 0] ? 1 : -1}]
    rect m1 [lindex $gate 0] [expr {[lindex $gate 1] - 0.1}] [expr {$x + 0.1 * $side}] [expr {[lindex $gate 1] + 0.1}]
    rect m1 [expr {$x - 0.1}] [lindex $gate 1] [expr {$x + 0.1}] $device($name,y)
}

# Place a kit rppd as series segments in a row, joined on Metal1
#
# Returns the two end points. The first end is on top, and so is the last
# when the number of segments is even.
proc lay::resistor {name x y w l segments} {
    variable device
    place rppd $name $x $y "" w $w l $l nx $segments m 1 bar 0 guard 1 snake 0 vias 0
    for {set index 0} {$index < $segments} {incr index} {
        set suffix [expr {$segments == 1 ? "" : "_$index"}]
        set top($index) [label_at $name R1$suffix]
        set bottom($index) [label_at $name R2$suffix]
        if {$top($index) eq {} || $bottom($index) eq {}} {
            fail "resistor $name has no terminal labels for segment $index"
        }
    }
    for {set index 0} {$index < $segments - 1} {incr index} {
        if {$index % 2 == 0} {
            set a $bottom($index)
            set b $bottom([expr {$index + 1}])
        } else {
            set a $top($index)
            set b $top([expr {$index + 1}])
        }
        rect m1 [lindex $a 0] [expr {[lindex $a 1] - 0.13}] [lindex $b 0] [expr {[lindex $a 1] + 0.13}]
    }
    set device($name,box) [instance_box $name]
    set last [expr {$segments - 1}]
    if {$segments % 2 == 0} {
        set ends [list $top(0) $top($last)]
    } else {
        set ends [list $top(0) $bottom($last)]
    }
    foreach point $ends {
        via [lindex $point 0] [lindex $point 1] 1 2
    }
    return $ends
}

# Place a kit cap_cmim and bring both plates down to Metal3
#
# The bottom plate (Metal5) leaves through a tab to the given Metal3 point,
# the top plate through TopMetal1 and a TopVia1 to its own Metal5 pad. Both
# points must lie at least 1.1 um beyond the plate's upper edge.
proc lay::cap {name x y w l top_point bottom_point} {
    variable device
    place cap_cmim $name $x $y "" w $w l $l
    set box [instance_box $name]
    set device($name,box) $box
    lassign $box x1 y1 x2 y2
    if {[label_at $name C1] eq {} || [label_at $name C2] eq {}} {
        fail "capacitor $name came out without its plates"
    }

    # bottom plate tab
    lassign $bottom_point bx by
    rect m5 [expr {$bx - 0.5}] [expr {min($by - 0.5, $y2 - 1.0)}] [expr {$bx + 0.5}] [expr {max($by + 0.5, $y2 - 1.0)}]
    via $bx $by 3 5

    # top plate through TopMetal1 to a separate Metal5 pad
    lassign $top_point tx ty
    rect m6 [expr {$tx - 1.0}] [expr {$y2 - 2.0}] [expr {$tx + 1.0}] [expr {$ty + 1.7}]
    rect m5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 1.3}]
    via $tx $ty 3 5
    rect via5 [expr {$tx - 0.31}] [expr {$ty + 0.49}] [expr {$tx + 0.31}] [expr {$ty + 1.11}]
}

# Paint a horizontal Metal3 track
proc lay::track {y x1 x2} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Paint a Manhattan Metal2 path through a list of points
proc lay::path {points} {
    for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
        lassign [lrange $points $index [expr {$index + 3}]] x1 y1 x2 y2
        rect m2 [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] \
            [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
    }
}

# Paint a vertical Metal2 link between two tracks
proc lay::link {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via $x $y1 2 3
    via $x $y2 2 3
}

# Make a labelled port, on Metal3 unless another metal is named
proc lay::port {name index x1 y1 x2 y2 {layer m3}} {
    if {abs($x2 - $x1) < 0.799 || abs($y2 - $y1) < 0.799} {
        fail "port $name is smaller than 0.8 um"
    }
    rect $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.4 0 0 0 c $layer
    magic::port make $index
    magic::port $name class bidirectional
}

# Draw a substrate (p) or well (n) tap row with contacts and Metal1
proc lay::tap {kind x1 y1 x2 y2} {
    switch $kind {
        p {set diffusion psubdiff; set contact psubdiffcont}
        n {set diffusion nsubdiff; set contact nsubdiffcont}
        default {fail "unknown tap kind $kind"}
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Check the cell in Magic's own rules and report the count
proc lay::drc_count {} {
    magic::drc check
    magic::drc catchup
    set errors [magic::drc listall why]
    set count 0
    foreach {rule boxes} $errors {
        incr count [llength $boxes]
        puts "drc: $rule at [lrange $boxes 0 2]"
    }
    return $count
}

# Write the cell as GDS
proc lay::write_gds {cell path} {
    magic::load $cell
    file mkdir [file dirname $path]
    magic::gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        fail "no GDS written for $cell"
    }

    # Magic leaves EXTBlock out, and without it an rppd is no device
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    puts [exec $python $lay::directory/extblock.py $path]
}

# Give both tracks of each pair the span of the two, for equal loads
proc lay::pair_spans {reach_name pairs tables} {
    upvar 1 $reach_name reach
    foreach table $tables {
        upvar 1 $table rows
        foreach {plus minus} $pairs {
            if {![info exists rows($plus)] || ![info exists rows($minus)]} continue
            set plus_key $plus,$rows($plus)
            set minus_key $minus,$rows($minus)
            set xs [concat $reach($plus_key) $reach($minus_key)]
            set reach($plus_key) $xs
            set reach($minus_key) $xs
        }
    }
}

# Draw every track over the span of its connections, those of skipped nets aside
proc lay::spans {reach_name {skip {}}} {
    upvar 1 $reach_name reach
    foreach key [array names reach] {
        lassign [split $key ,] net y
        if {$net in $skip} continue
        set xs [lsort -real $reach($key)]
        track $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

