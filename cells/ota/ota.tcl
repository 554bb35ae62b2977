# A stale ota.mag would be loaded in place of a new cell, and its generated subcells are not kept.
file delete -force ota.mag
drc off
load ota -silent
box 0 0 0 0

# GRID AND PAINT
proc grid {value} { return [expr {round($value * 200) / 200.0}] }
# Metal painted over a contact replaces it, so contacts are held back and painted last.
set contacts {}
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    if {[string match via* $layer]} {
        lappend ::contacts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

set device_count 0

# Straps of a channel: net, x, y of the via1, direction
proc stub {channel net x y direction} {
    global stubs
    lappend stubs($channel) [list $net $x $y $direction]
}

# M1 pad with a via1 to metal2
proc via1_at {x y} {
    # snap the centre first, or a half-grid edge can leave the cut no room
    set x [grid $x]
    set y [grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# DEVICE PLACEMENT
# Places one generator instance with the lower left of its ring at (x, y) and returns
# the geometry that the straps need.
proc mos {model w l nf x y} {
    global device_count dry
    if {$dry} {
        set columns {}
        for {set i 0} {$i <= $nf} {incr i} { lappend columns 0 }
        return [dict create x $x y $y width 0 height 0 columns $columns bottom 0 top 0 gate {0 0}]
    }
    incr device_count
    set name "D$device_count"
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name w [grid [expr {$w / $nf}]] l $l nf $nf \
        topc 1 botc 0 guard 1 full_metal 1 m 1
    select cell $name
    set b [box values]
    select clear
    set ox [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set oy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0 - 0.53}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0 - 0.53}]
    set finger [grid [expr {$w / $nf}]]
    if {[string match p* $model]} {
        set centre -0.18
        set gap 0.205
    } else {
        set centre -0.155
        set gap 0.16
    }
    set bottom [expr {$oy + $centre - $finger / 2.0}]
    set top [expr {$oy + $centre + $finger / 2.0}]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$ox + ($i - $nf / 2.0) * $pitch}]
    }
    # One gate bar over every finger pad, its via high on the bar to clear the drain columns
    set gate_y [expr {$top + $gap}]
    set first [expr {[lindex $columns 0] + $pitch / 2.0}]
    set last [expr {[lindex $columns end] - $pitch / 2.0}]
    rect metal1 [expr {$first - 0.13}] $gate_y [expr {$last + 0.13}] [expr {$gate_y + 0.39}]
    return [dict create x $x y $y width $width height $height columns $columns \
        bottom $bottom top $top gate [list $ox [expr {$gate_y + 0.2}]]]
}

# Row cursor
proc row_start {channel_down channel_up y} {
    global cursor row_y row_top down up
    set cursor 0.0
    set row_y $y
    set row_top $y
    set down $channel_down
    set up $channel_up
}

# Rings stand 0.5 um apart: abutting rings of unequal height put their contacts too close.
proc advance {geometry} {
    global cursor row_top row_y
    set cursor [expr {[dict get $geometry x] + [dict get $geometry width] + 0.5}]
    set top [expr {$row_y + [dict get $geometry height]}]
    if {$top > $row_top} { set row_top $top }
}

proc sd_stub {geometry index net} {
    global down
    set x [lindex [dict get $geometry columns] $index]
    set y [expr {[dict get $geometry bottom] + 0.19}]
    via1_at $x $y
    stub $down $net $x $y down
}

proc gate_stub {geometry net} {
    global up
    lassign [dict get $geometry gate] x y
    via1_at $x $y
    stub $up $net $x $y up
}

# Ties a device's ring to its body net
proc ring_tie {geometry net} {
    global down
    set x [grid [dict get $geometry x]]
    set y [grid [dict get $geometry y]]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    via1_at $x [expr {$y + 0.05}]
    stub $down $net $x [expr {$y + 0.05}] down
}

# A transistor: drain on the even columns, source on the odd ones
proc transistor {model w l nf d g s} {
    global cursor row_y
    set geometry [mos $model $w $l $nf $cursor $row_y]
    set columns [dict get $geometry columns]
    for {set i 0} {$i < [llength $columns]} {incr i} {
        sd_stub $geometry $i [expr {$i % 2 ? $s : $d}]
    }
    gate_stub $geometry $g
    advance $geometry
    return $geometry
}

# A series stack of equal devices, joined in metal1 across their rings
proc stack {model w l count d g s} {
    global cursor row_y
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        set geometry [mos $model $w $l 1 $cursor $row_y]
        if {$i == 0} { set first $geometry }
        gate_stub $geometry $g
        if {$i == 0} { sd_stub $geometry 0 $d }
        if {$previous ne {}} {
            set x1 [lindex [dict get $previous columns] 1]
            set x2 [lindex [dict get $geometry columns] 0]
            set y [expr {([dict get $geometry bottom] + [dict get $geometry top]) / 2.0}]
            rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
        }
        if {$i == $count - 1} { sd_stub $geometry 1 $s }
        advance $geometry
        set previous $geometry
    }
    return $first
}

# A dummy with every terminal on the body net
proc dummy {model w l body} {
    transistor $model $w $l 1 $body $body $body
}

# SIZES FROM THE SCHEMATIC
set segment 40.0
# name units split tail-gate top-fingers input-width input-length units-of-segment remainder
set slices {
    base 29.6 1 bn  4 18.648 1.0  3 15.55
    test 1.6  4 bn  1 0.63   2.5 61 9.19
    bit0 4    4 tg0 1 0.63   1.0 23 17.29
    bit1 4    2 tg1 1 1.26   1.0 23 23.31
    bit2 8    2 tg2 1 2.52   1.0 11 37.68
    bit3 8    1 tg3 1 5.04   1.0 12 10.75
    bit4 16   1 tg4 2 10.08  1.0  6 6.64
}
foreach {name units split gate fingers width length count remainder} $slices {
    set slice($name) [list $units $split $gate $fingers $width $length $count $remainder]
}

# ROW DRAWING
# Source and drain straps leave a row downwards and gate straps upwards, each to its net's
# track in the channel beside the row. A row is run twice: a dry pass counts the nets below it, so that its source and drain
# channel can be left free, then the real pass draws it.
set dry 0
set y 0.0
proc row {label body} {
    global y dry stubs row_top
    set dry 1
    set stubs(dry) {}
    row_start dry dry 0
    uplevel #0 $body
    set nets {}
    foreach item $stubs(dry) {
        if {[lindex $item 3] eq "down" && [lsearch -exact $nets [lindex $item 0]] < 0} {
            lappend nets [lindex $item 0]
        }
    }
    set slots [llength $nets]
    foreach net {foldp gp gn foldn} {
        if {[lsearch -exact $nets $net] >= 0} { incr slots }
    }
    set dry 0
    set bottom [expr {$y + 1.2 + $slots * 0.8}]
    row_start $label.down $label.up $bottom
    uplevel #0 $body
    channel $label.down $y
    set y [channel $label.up [expr {$row_top + 0.3}]]
}

# CHANNELS
# Every net of a channel gets one metal3 track, and its straps stop on it with a via2.
proc channel {name base} {
    global stubs tracks track_nets
    set nets {}
    if {[info exists stubs($name)]} {
        foreach item $stubs($name) {
            if {[lsearch -exact $nets [lindex $item 0]] < 0} { lappend nets [lindex $item 0] }
        }
    }
    # Twin nets go to opposite halves of the channel. The fold and main gate nets take the
    # edge next to the row, a free track beside each, so that their straps stay short.
    set first {}
    set middle {}
    set last {}
    set quiet {}
    foreach net [lsort $nets] {
        if {[lsearch -exact {foldn foldp gn gp} $net] >= 0} continue
        if {[regexp {^(.*)p$} $net -> stem] && [lsearch -exact $nets ${stem}n] >= 0} {
            lappend first $net
        } elseif {[regexp {^(.*)n$} $net -> stem] && [lsearch -exact $nets ${stem}p] >= 0} {
            lappend last $net
        } else {
            lappend middle $net
        }
    }
    foreach net {foldn foldp gn gp} {
        if {[lsearch -exact $nets $net] >= 0} { lappend quiet $net {} }
    }
    set sequence [concat $quiet $first $middle $last]
    if {[string match *.down $name]} { set sequence [lreverse $sequence] }
    set index 0
    foreach net $sequence {
        if {$net ne {}} {
            set tracks($name,$net) [grid [expr {$base + 0.8 + $index * 0.8}]]
            lappend track_nets($net) $name
        }
        incr index
    }
    if {[info exists stubs($name)]} {
        foreach item $stubs($name) {
            lassign $item net x y direction
            set track $tracks($name,$net)
            if {$direction eq "down"} {
                rect metal2 [expr {$x - 0.13}] [expr {$track - 0.21}] [expr {$x + 0.13}] $y
            } else {
                rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$track + 0.21}]
            }
            set x [grid $x]
            rect metal2 [expr {$x - 0.16}] [expr {$track - 0.25}] [expr {$x + 0.16}] [expr {$track + 0.25}]
            rect via2 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
        }
    }
    return [expr {$base + 1.2 + $index * 0.8}]
}

# Metal3 tracks, and metal4 spines that join a net's tracks near the middle of its straps
set spines {}
proc spine_place {x low high} {
    global spines
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.8}]
        set candidate [expr {round(($x + $offset) * 20) / 20.0}]
        set free 1
        foreach spine $spines {
            lassign $spine other bottom top
            if {abs($candidate - $other) < 0.8 && $low < $top + 0.6 && $high > $bottom - 0.6} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend spines [list $candidate $low $high]
            return $candidate
        }
    }
    error "no room for a spine near $x"
}

proc wire_nets {ports} {
    global stubs tracks track_nets spine_x
    foreach net [lsort [array names track_nets]] {
        set names $track_nets($net)
        set joined [expr {[llength $names] > 1 || [lsearch -exact $ports $net] >= 0}]
        if {$joined} {
            set sum 0.0
            set count 0
            set low {}
            set high {}
            foreach name $names {
                foreach item $stubs($name) {
                    if {[lindex $item 0] eq $net} {
                        set sum [expr {$sum + [lindex $item 1]}]
                        incr count
                    }
                }
                set track $tracks($name,$net)
                if {$low eq {} || $track < $low} { set low $track }
                if {$high eq {} || $track > $high} { set high $track }
            }
            set spine_x($net) [spine_place [expr {$sum / $count}] $low [expr {$high + 1.0}]]
            set x $spine_x($net)
            rect metal4 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 1.0}]
            set ::spine_top($net) $high
        }
        foreach name $names {
            set xs {}
            foreach item $stubs($name) {
                if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
            }
            if {$joined} { lappend xs $spine_x($net) }
            set xs [lsort -real $xs]
            set track $tracks($name,$net)
            rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$track - 0.17}] [expr {[lindex $xs end] + 0.3}] [expr {$track + 0.17}]
            if {$joined} {
                set x $spine_x($net)
                rect metal3 [expr {$x - 0.25}] [expr {$track - 0.17}] [expr {$x + 0.25}] [expr {$track + 0.17}]
                rect metal4 [expr {$x - 0.2}] [expr {$track - 0.25}] [expr {$x + 0.2}] [expr {$track + 0.25}]
                rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
            }
        }
    }
}

# RESISTOR SEGMENTS
# Places one res_high_po segment with its bottom at the row and returns its centre and length.
proc segment {length} {
    global cursor row_y device_count dry row_top
    if {$dry} { return [list 0 0 $length] }
    incr device_count
    set name "R$device_count"
    box [grid $cursor]um [grid $row_y]um [grid $cursor]um [grid $row_y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx 1 guard 0
    select cell $name
    set b [box values]
    select clear
    set ox [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set oy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    set top [expr {[lindex $b 3] / 200.0}]
    if {$top > $row_top} { set row_top $top }
    set cursor [expr {$cursor + 1.0}]
    return [list $ox $oy $length]
}

# End of a segment: top or bottom pad, with a via for a strap or a level for a bar
proc pad_via {seg side} {
    lassign $seg x y length
    return [expr {$side eq "top" ? $y + $length / 2.0 + 1.7 : $y - $length / 2.0 - 1.7}]
}
proc pad_bar {seg side} {
    lassign $seg x y length
    return [expr {$side eq "top" ? $y + $length / 2.0 + 0.2 : $y - $length / 2.0 - 0.5}]
}

proc segment_strap {seg side net} {
    global up
    set x [grid [lindex $seg 0]]
    set y [grid [pad_via $seg $side]]
    via1_at $x $y
    stub $up $net $x $y up
}

proc bar {seg1 seg2 side} {
    set y [pad_bar $seg1 $side]
    rect metal1 [expr {[lindex $seg1 0] - 0.125}] $y [expr {[lindex $seg2 0] + 0.125}] [expr {$y + 0.3}]
}

proc resistor_dummy {} {
    global segment
    set seg [segment $segment]
    lassign $seg x y length
    rect metal1 [expr {$x - 0.125}] [expr {$y - $length / 2.0}] [expr {$x + 0.125}] [expr {$y + $length / 2.0}]
    segment_strap $seg top vss
}

# Units then the remainder, snaking so that the remainder joins at the bottom
proc resistor {name} {
    global segment
    lassign $::slice($name) units split gate fingers width length count remainder
    set side [expr {$count % 2 ? "top" : "bottom"}]
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        set seg [segment $segment]
        if {$i == 0} {
            segment_strap $seg $side s${name}p
        } else {
            bar $previous $seg $side
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set previous $seg
    }
    set seg [segment $remainder]
    bar $previous $seg bottom
    segment_strap $seg top s${name}n
}

# INPUT SLICES
# The fold devices of every slice sit together at the row centre, each slice's P and N
# mirrored about it, so the fold nets stay short. The dump devices flank them, and the
# tail top devices take the row ends, P on the left and N on the right.
proc swap_side {side} { return [expr {$side eq "P" ? "N" : "P"}] }
proc mirrored {left} {
    set right {}
    foreach item [lreverse $left] {
        lassign $item name side kind
        lappend right [list $name [swap_side $side] $kind]
    }
    return [concat $left $right]
}

proc input_device {name side kind} {
    lassign $::slice($name) units split gate fingers width length
    set gates [expr {$name eq "test" ? {inp inn} : {gp gn}}]
    set gate_net [lindex $gates [expr {$side eq "P" ? 0 : 1}]]
    set source s${name}[string tolower $side]
    if {$kind eq "top"} {
        transistor nfet_01v8 [expr {$units * 2.0}] 4 $fingers $source $gate mt${name}[string tolower $side]_1
    } else {
        set drain [expr {$kind eq "dump" ? "dump" : ($side eq "P" ? "foldn" : "foldp")}]
        transistor nfet_01v8_lvt $width $length 1 $drain $gate_net $source
    }
}

proc input_row {} {
    global order cursor cluster_centre
    set tops {}
    foreach name $order { lappend tops [list $name P top] }
    set dumps {}
    set folds {}
    set index 0
    foreach name $order {
        lassign $::slice($name) units split
        for {set k 0} {$k < $split - 1} {incr k} {
            lappend dumps [list $name [expr {$k % 2 ? "N" : "P"}] dump]
        }
        lappend folds [list $name [expr {$index % 2 ? "N" : "P"}] fold]
        incr index
    }
    set sequence [mirrored [concat $tops $dumps $folds]]
    set half [expr {[llength $sequence] / 2}]
    set index 0
    foreach item $sequence {
        if {$index == $half} { set cluster_centre $cursor }
        input_device {*}$item
        incr index
    }
}

proc tail_pair {name} {
    lassign $::slice($name) units split gate
    foreach side {p n} {
        stack nfet_01v8 [expr {$units * 2.0}] 16 3 mt$name${side}_1 $gate vss
    }
}


# TAIL AND SINK ROWS
row sinks {
    ring_tie [stack nfet_01v8 3.2 16 3 mttestp_1 bn vss] vss
    stack nfet_01v8 3.2 16 3 mttestn_1 bn vss
    stack nfet_01v8 3 16 3 sinkp sg vss
    stack nfet_01v8 3 16 3 sinkn sg vss
}
row tails_small {
    ring_tie [stack nfet_01v8 8 16 3 mtbit0p_1 tg0 vss] vss
    stack nfet_01v8 8 16 3 mtbit0n_1 tg0 vss
    tail_pair bit1
}
row tails_middle {
    ring_tie [stack nfet_01v8 16 16 3 mtbit2p_1 tg2 vss] vss
    stack nfet_01v8 16 16 3 mtbit2n_1 tg2 vss
    tail_pair bit3
}
row tails_large {
    ring_tie [stack nfet_01v8 59.2 16 3 mtbasep_1 bn vss] vss
    stack nfet_01v8 59.2 16 3 mtbasen_1 bn vss
    tail_pair bit4
}

# INPUT ROW AND DEGENERATION RESISTORS
# The input row is drawn first, above the room that the resistors and their channel will
# take, so that each resistor chain can be centred under its slice.
set order {bit4 bit2 bit0 base test bit1 bit3}
set resistor_base $y
set y [expr {$y + 1.2 + $segment + 4.16 + 0.3 + 1.2 + 15 * 0.8}]
set inputs_base $y
row inputs {
    ring_tie [dummy nfet_01v8_lvt 2.52 1 vss] vss
    input_row
    dummy nfet_01v8_lvt 2.52 1 vss
}
set above_inputs $y
set y $resistor_base
row resistors {
    # the segments are centred under the fold devices
    set cursor [expr {max($cursor, $cluster_centre - 76.0)}]
    resistor_dummy
    foreach name $order { resistor $name }
    resistor_dummy
}
if {abs($y - $inputs_base) > 0.01} { error "resistor channel does not fit: $y against $inputs_base" }
set y $above_inputs

# FOLD SOURCES, SHARE DEVICES AND CASCODES, MIRRORED ABOUT THE SHARE DIODE
# Each n-well ring is tied on its own, so that no body depends on the well alone.
row pmos {
    ring_tie [transistor pfet_01v8 0.42 0.15 1 codeb0 code0 vdd] vdd
    foreach bit {1 2 3 4} { ring_tie [transistor pfet_01v8 0.42 0.15 1 codeb$bit code$bit vdd] vdd }
    foreach {w l d g s} {
        0.42 0.15 tselb tsel vdd
        6 0.5 dump dump vdd
        3.6 8 sg bp vdd
        align {} {} {} {}
        10.7 8 foldp bp vdd
        1.26 2 foldp cmd vdd
        12 1 outp cp foldp
        1.26 2 cmd cmd vdd
        12 1 outn cp foldn
        1.26 2 foldn cmd vdd
        10.7 8 foldn bp vdd
        1.2 8 dg bp vdd
    } {
        if {$w eq "align"} {
            # the fold group is centred over the fold devices of the input row
            set cursor [expr {max($cursor, $cluster_centre - 19.0)}]
            continue
        }
        set model [expr {$l < 0.2 ? "pfet_01v8" : "pfet_01v8_lvt"}]
        ring_tie [transistor $model $w $l 1 $d $g $s] vdd
    }
}

# SWITCHES, CASCODES AND COMMON-MODE LOOP
row nmos {
    ring_tie [transistor nfet_01v8 0.42 1 1 tg0 code0 bn] vss
    foreach bit {0 1 2 3 4} {
        if {$bit > 0} { transistor nfet_01v8 0.42 1 1 tg$bit code$bit bn }
        transistor nfet_01v8 0.42 0.15 1 tg$bit codeb$bit vss
        transistor nfet_01v8 0.42 0.15 1 codeb$bit code$bit vss
    }
    transistor nfet_01v8 0.42 0.15 1 tselb tsel vss
    transistor nfet_01v8_lvt 0.42 0.3 1 gp tsel vcm
    transistor nfet_01v8_lvt 6 0.15 1 gp tselb inp
    transistor nfet_01v8 3 1 1 outp cn sinkp
    transistor nfet_01v8 4 8 1 dsp dg vss
    transistor nfet_01v8_lvt 1 1 1 vdd outp dsp
    transistor nfet_01v8_lvt 1 1 1 cmd vcm dsp
    transistor nfet_01v8_lvt 1 1 1 cmd vcm dsn
    transistor nfet_01v8_lvt 1 1 1 vdd outn dsn
    transistor nfet_01v8 4 8 1 dsn dg vss
    transistor nfet_01v8 3 1 1 outn cn sinkn
    transistor nfet_01v8_lvt 6 0.15 1 gn tselb inn
    transistor nfet_01v8_lvt 0.42 0.3 1 gn tsel vcm
    transistor nfet_01v8 2 1 1 sg cn sgs
    transistor nfet_01v8 4 8 1 dg dg vss
    stack nfet_01v8 3 16 3 sgs sg vss
}

# WIRING AND PORTS
set ports {inp inn outp outn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd vss}
wire_nets $ports
foreach net $ports {
    set x $spine_x($net)
    set top [expr {$spine_top($net) + 0.7}]
    box [grid [expr {$x - 0.16}]]um [grid [expr {$top - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$top + 0.16}]]um
    label $net c metal4
    port make
}

foreach contact $contacts {
    lassign $contact layer x1 y1 x2 y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

select top cell
gds write ota.gds
quit -noprompt
