# Stage-1 core top level

foreach block {latch_pg ota dac1 s1_network} {
    source [file join $lay::directory $block.tcl]
}

namespace eval core {
    # Metal4 channel tracks and Metal3/Metal5 stubs
    variable pitch 1.2
    variable wire 0.4
    variable supply 2.0
    variable pad 0.5
    variable gap 3.0
    variable ports {VDD VSS INP INN VGP VGN OP ON V1P V1N VSP VSN Q0 Q1 Q2 CK CKB
        D0 D1 D2 DB0 DB1 DB2 TRIM0 TRIM1 TRIM2 MODE IBIAS IREF VCMO}
}

# Place a drawn cell with its lower-left corner at x y
proc core::place {cell name x y {flip ""}} {
    magic::box values 0 0 0 0
    set use [magic::getcell $cell child 0 0 parent 0 0]
    magic::select clear
    magic::select cell $use
    magic::identify $name
    if {$flip eq "sideways"} {
        magic::sideways
    }
    set bbox [lay::instance_box $name]
    magic::select cell $name
    magic::move [expr {$x - [lindex $bbox 0]}]um [expr {$y - [lindex $bbox 1]}]um
    magic::select clear
    return [lay::instance_box $name]
}

# Centre of a cell pin in top-level coordinates
proc core::pin {instance label} {
    set point [lay::label_at $instance $label]
    if {$point eq {}} {
        lay::fail "no pin $label on $instance"
    }
    return $point
}

proc core::vwire {layer x y1 y2 {width {}}} {
    if {$width eq ""} {set width $core::wire}
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc core::hwire {layer y x1 x2 {width {}}} {
    if {$width eq ""} {set width $core::wire}
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Labelled top-level port on a metal, centred on a point
proc core::port {name layer x y} {
    variable ports
    set index [lsearch $ports $name]
    if {$index < 0} {
        lay::fail "$name is no port of s1_core"
    }
    lay::port $name $index [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] $layer
}

proc draw_s1_core {} {
    variable core::pitch
    foreach block {latch_pg ota dac1 s1_network} {
        puts "layout: drawing $block"
        draw_$block
    }
    lay::begin s1_core

    # network on the left, the active column to the right of one channel
    set network [core::place s1_network xnetwork 0 0]
    lassign $network nx1 ny1 nx2 ny2

    # nets that run in the channel, each on its own Metal4 track
    set channel_nets {VGP VGN V1P V1N OP ON VSP VSN D0 D1 D2 DB0 DB1 DB2 VCMO IBIAS IREF MODE}
    set x [expr {$nx2 + $core::gap}]
    foreach net $channel_nets {
        set track($net) $x
        set x [expr {$x + $pitch}]
    }
    set track(VSS) [expr {$x + 1.0}]
    set track(VDD) [expr {$x + 4.0}]
    set column [expr {$track(VDD) + 1.0 + $core::gap}]

    # active column from the bottom: three latches facing the channel, OTA, DAC1
    set y $ny1
    foreach index {0 1 2} {
        set box [core::place latch_pg xlatch$index $column $y sideways]
        set y [expr {[lindex $box 3] + $core::gap}]
    }
    set box [core::place ota xota $column $y]
    set y [expr {[lindex $box 3] + $core::gap}]
    set dac_box [core::place dac1 xdac1 $column $y]
    set top [expr {[lindex $dac_box 3] + $core::gap}]

    # pins on the channel side, by net
    set pins {}
    foreach {instance label net} {
        xnetwork VGP VGP  xnetwork VGN VGN  xnetwork V1P V1P  xnetwork V1N V1N
        xnetwork VSP VSP  xnetwork VSN VSN  xnetwork D0 D0  xnetwork D1 D1
        xnetwork D2 D2  xnetwork DB0 DB0  xnetwork DB1 DB1  xnetwork DB2 DB2
    } {
        lappend pins $net [core::pin $instance $label] 3
    }
    foreach {instance label net} {
        xota INP VGP  xota INN VGN  xota OUTP OP  xota OUTN ON  xota VCMO VCMO
        xota SENP V1P  xota SENN V1N
        xota IBIAS IBIAS  xota MODE MODE
        xdac1 VGP VGP  xdac1 D0 D0  xdac1 D1 D1  xdac1 D2 D2  xdac1 IREFIN IREF
        xlatch0 Q D0  xlatch0 QB DB0  xlatch1 Q D1  xlatch1 QB DB1
        xlatch2 Q D2  xlatch2 QB DB2
    } {
        lappend pins $net [core::pin $instance $label] 5
    }

    # stubs: the network's on Metal3, the column's on Metal5, so they never cross
    foreach {net point layer} $pins {
        lassign $point px py
        set tx $track($net)
        if {$layer == 3} {
            core::hwire m3 $py $px $tx
            lay::via $tx $py 3 4 $core::pad
        } else {
            lay::via $px $py 3 5 $core::pad
            core::hwire m5 $py $px $tx
            lay::via $tx $py 4 5 $core::pad
        }
        lappend span($net) $py
    }

    # DAC1's right-hand pins return over the top of the column
    set right [expr {[lindex $dac_box 2] + $core::gap}]
    set level [expr {$top + 1.0}]
    foreach net {VGN DB0 DB1 DB2} {
        lassign [core::pin xdac1 $net] px py
        core::hwire m3 $py $px $right
        lay::via $right $py 3 4 $core::pad
        core::vwire m4 $right $py $level
        lay::via $right $level 3 4 $core::pad
        core::hwire m3 $level $right $track($net)
        lay::via $track($net) $level 3 4 $core::pad
        lappend span($net) $level
        set right [expr {$right + $pitch}]
        set level [expr {$level + $pitch}]
    }

    # MODE from the network's left edge runs under the network
    lassign [core::pin xnetwork MODE] px py
    set left [expr {$nx1 - $core::gap}]
    set under [expr {$ny1 - $core::gap}]
    core::hwire m3 $py $px $left
    lay::via $left $py 3 4 $core::pad
    core::vwire m4 $left $py $under
    lay::via $left $under 3 4 $core::pad
    core::hwire m3 $under $left $track(MODE)
    lay::via $track(MODE) $under 3 4 $core::pad
    lappend span(MODE) $under

    # channel tracks, one port label each
    foreach net $channel_nets {
        set low [tcl::mathfunc::min {*}$span($net)]
        set high [tcl::mathfunc::max {*}$span($net)]
        core::vwire m4 $track($net) $low $high
        if {$net ne "MODE"} {
            core::port $net m4 $track($net) [expr {($low + $high) / 2.0}]
        }
    }

    # supplies: wide Metal4 tracks beside the column, every rail strapped to them
    foreach net {VSS VDD} {
        set rails {}
        foreach instance {xnetwork xlatch0 xlatch1 xlatch2 xota xdac1} {
            lassign [lay::instance_box $instance] x1 y1 x2 y2
            lappend rails [expr {$net eq "VSS" ? $y1 + 1.0 : $y2 - 1.0}] \
                [expr {$instance eq "xnetwork" ? $x2 : $x1}]
        }
        set low 1e9
        set high -1e9
        foreach {ry rx} $rails {
            core::hwire m3 $ry $rx $track($net) $core::supply
            lay::via $track($net) $ry 3 4 $core::pad
            set low [expr {min($low, $ry)}]
            set high [expr {max($high, $ry)}]
        }
        core::vwire m4 $track($net) $low $high $core::supply
        core::port $net m4 $track($net) [expr {($low + $high) / 2.0}]
    }

    # CK and CKB join the three latches on the far side; the latch inputs are ports
    set far [expr {$column + [lindex [lay::instance_box xlatch0] 2] - [lindex [lay::instance_box xlatch0] 0] + $core::gap}]
    foreach net {CK CKB} {
        set ys {}
        foreach index {0 1 2} {
            lassign [core::pin xlatch$index $net] px py
            core::hwire m3 $py $px $far
            lay::via $far $py 3 4 $core::pad
            lappend ys $py
        }
        core::vwire m4 $far [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        core::port $net m4 $far [lindex $ys 1]
        set far [expr {$far + $pitch}]
    }
    foreach index {0 1 2} {
        lassign [core::pin xlatch$index D] px py
        core::port Q$index m3 $px $py
    }

    # ports on the network's left edge
    foreach net {INP INN TRIM0 TRIM1 TRIM2 MODE} {
        lassign [core::pin xnetwork $net] px py
        core::port $net m3 $px $py
    }
}
