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
set dry 0
set row_shift 0.0

# Straps of a channel: net, x, y of the via1, direction. The dry pass keeps only the net,
# x and direction, which is all that the track assignment needs.
proc stub {channel net x y direction} {
    global stubs plan dry
    if {$dry} {
        lappend plan($channel) [list $net [grid $x] $direction]
    } else {
        lappend stubs($channel) [list $net $x $y $direction]
    }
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

# Places a generator instance and returns its bounding box in um. In the dry pass the
# instance is measured and deleted again, so that the dry pass sees the real x positions.
proc generate {name args} {
    global dry
    magic::gencell {*}$args
    select cell $name
    set b [box values]
    if {$dry} { delete }
    select clear
    return [lmap value $b { expr {$value / 200.0} }]
}

# DEVICE PLACEMENT
# Places one generator instance with the lower left of its ring at (x, y) and returns
# the geometry that the straps need.
proc mos {model w l nf x y} {
    global device_count row_kind
    # an n-well ring needs more room to a p-tap ring than 0.5 um
    set kind [string index $model 0]
    if {$row_kind ne {} && $row_kind ne $kind} { set x [expr {$x + 1.0}] }
    set row_kind $kind
    incr device_count
    set name "D$device_count"
    set x [expr {$x + $::row_shift}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set b [generate $name sky130::sky130_fd_pr__$model $name w [grid [expr {$w / $nf}]] l $l nf $nf \
        topc 1 botc 0 guard 1 full_metal 1 m 1]
    lassign $b left lower right upper
    set ox [expr {($left + $right) / 2.0}]
    set oy [expr {($lower + $upper) / 2.0}]
    set width [expr {$right - $left - 0.53}]
    set height [expr {$upper - $lower - 0.53}]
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
proc row_start {channel_down channel_up y {shift 0.0}} {
    global cursor row_y row_top down up row_kind row_shift
    set cursor 0.0
    set row_shift $shift
    set row_kind {}
    set row_y $y
    set row_top $y
    set down $channel_down
    set up $channel_up
}

# Rings stand 0.5 um apart: abutting rings of unequal height put their contacts too close.
proc advance {geometry} {
    global cursor row_top row_y
    set cursor [expr {[dict get $geometry x] - $::row_shift + [dict get $geometry width] + 0.5}]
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

# A strap from the top of a source or drain column to the channel above
proc sd_stub_up {geometry index net} {
    global up
    set x [lindex [dict get $geometry columns] $index]
    set y [expr {[dict get $geometry top] - 0.19}]
    via1_at $x $y
    stub $up $net $x $y up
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

# CHANNELS
# The channel between two rows takes the gate straps of the row below and the source and
# drain straps of the row above. Nets whose straps do not overlap share a metal3 track.
# An upward strap must end below every downward strap of another net at the same x, and
# twin nets that overlap never take neighbouring tracks.
set quiet {gp foldp foldn gn inp inn}   ;# placed first, with no overlapping neighbour

# Each main gate net runs 60 um beside the sink net of the output that its input devices
# do not drive. The coupling there cancels the gate to fold coupling of the input devices,
# which would otherwise pull the second pole below 40 MHz at ss_cold.
set beside {gp sinkp gn sinkn}
set beside_length 60.0
foreach {first second} $beside {
    set pairs($first) $second
    set pairs($second) $first
}

proc twin {net} {
    if {[lsearch -exact {bp bn cp cn} $net] >= 0} { return {} }
    if {[regexp {^(.*)p$} $net -> stem]} { return ${stem}n }
    if {[regexp {^(.*)n$} $net -> stem]} { return ${stem}p }
    return {}
}

proc pack {channel} {
    global plan spine_x track_of
    if {![info exists plan($channel)]} { return 0 }
    array set xs {}
    set ups {}
    set downs {}
    foreach item $plan($channel) {
        lassign $item net x direction
        lappend xs($net) $x
        if {$direction eq "up"} { lappend ups [list $net $x] } else { lappend downs [list $net $x] }
    }
    # spans
    array set low {}
    array set high {}
    foreach net [array names xs] {
        set list $xs($net)
        if {[info exists spine_x($net)]} { lappend list $spine_x($net) }
        set low($net) [expr {[tcl::mathfunc::min {*}$list] - 0.4}]
        set high($net) [expr {[tcl::mathfunc::max {*}$list] + 0.4}]
        set below($net) {}
    }
    foreach {lead follower} $::beside {
        if {![info exists xs($lead)] || ![info exists xs($follower)]} continue
        set middle [expr {($low($lead) + $high($lead)) / 2.0}]
        set a [grid [expr {max($low($lead), $middle - $::beside_length / 2.0)}]]
        set b [grid [expr {min($high($lead), $middle + $::beside_length / 2.0)}]]
        set ::extend($channel,$follower) [list $a $b]
        set low($follower) [expr {min($low($follower), $a - 0.4)}]
        set high($follower) [expr {max($high($follower), $b + 0.4)}]
    }
    # strap order
    foreach pair $ups {
        lassign $pair lower x
        foreach other $downs {
            lassign $other upper x2
            if {$lower ne $upper && abs($x - $x2) < 0.6 && [lsearch -exact $below($upper) $lower] < 0} {
                lappend below($upper) $lower
            }
        }
    }
    # Fold nets that only come down from the row above take the top of the channel, with a
    # free track below each, so that their straps stay short.
    set lifted {}
    foreach net {foldp foldn} {
        if {![info exists xs($net)]} continue
        set rising 0
        foreach pair $ups { if {[lindex $pair 0] eq $net} { set rising 1 } }
        if {!$rising} { lappend lifted $net }
    }

    # quiet nets first, the rest by left edge
    set waiting {}
    foreach net $::quiet {
        if {[info exists xs($net)] && [lsearch -exact $lifted $net] < 0} { lappend waiting $net }
    }
    set order {}
    foreach net [array names xs] {
        if {[lsearch -exact $::quiet $net] < 0} { lappend order [list $net $low($net)] }
    }
    foreach item [lsort -real -index 1 $order] { lappend waiting [lindex $item 0] }

    # tracks from the bottom up
    set track 0
    set empty 0
    array set placed {}
    while {[llength $waiting]} {
        set spans {}
        set left {}
        set count 0
        set next {}
        foreach net $waiting {
            if {[info exists ::pairs($net)] && [info exists placed($::pairs($net))]
                    && $placed($::pairs($net)) == $track - 1} {
                set next [linsert $next 0 $net]
            } else {
                lappend next $net
            }
        }
        set waiting $next
        foreach net $waiting {
            set fits 1
            foreach span $spans {
                lassign $span a b
                if {$low($net) < $b + 0.3 && $a < $high($net) + 0.3} { set fits 0 }
            }
            set loud [expr {[lsearch -exact $::quiet $net] < 0}]
            foreach other [array names placed] {
                if {$placed($other) == $track - 1 && $low($net) < $high($other) && $low($other) < $high($net)
                        && !($loud && [lsearch -exact $::quiet $other] < 0)
                        && !([info exists ::pairs($net)] && $::pairs($net) eq $other)} {
                    set fits 0
                }
            }
            foreach lower $below($net) {
                if {![info exists placed($lower)] || $placed($lower) >= $track} { set fits 0 }
            }
            set pair [twin $net]
            if {$fits && $pair ne {} && [info exists placed($pair)] && $placed($pair) == $track - 1
                    && $low($net) < $high($pair) && $low($pair) < $high($net)} {
                set fits 0
            }
            if {$fits} {
                set placed($net) $track
                set track_of($channel,$net) $track
                lappend spans [list $low($net) $high($net)]
                incr count
            } else {
                lappend left $net
            }
        }
        # a track beside a quiet net may stay empty, two empty tracks mean a cycle
        if {$count == 0 && $empty} { error "channel $channel: the strap order has a cycle among $left" }
        set empty [expr {$count == 0}]
        set waiting $left
        incr track
    }
    foreach net $lifted {
        incr track
        set track_of($channel,$net) $track
        incr track
    }
    return $track
}

# Straps of a channel down or up to their tracks, with a via2 on the track
proc channel {name base} {
    global stubs track_of track_y track_nets
    if {![info exists stubs($name)]} return
    foreach item $stubs($name) {
        lassign $item net x y direction
        set track [grid [expr {$base + 0.8 + $track_of($name,$net) * 0.8}]]
        set track_y($name,$net) $track
        if {![info exists track_nets($net)]} { set track_nets($net) {} }
        if {[lsearch -exact $track_nets($net) $name] < 0} { lappend track_nets($net) $name }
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

# SPINES
# A net that reaches more than one channel, and every port, is joined by a metal4 spine
# near the middle of its straps. The spines are placed from the dry pass, before any track.
proc place_spines {ports} {
    global plan spine_x channel_index
    array set sum {}
    array set count {}
    array set first {}
    array set last {}
    foreach channel [array names plan] {
        set index $channel_index($channel)
        foreach item $plan($channel) {
            lassign $item net x
            if {![info exists sum($net)]} {
                set sum($net) 0.0
                set count($net) 0
                set first($net) $index
                set last($net) $index
            }
            set sum($net) [expr {$sum($net) + $x}]
            incr count($net)
            if {$index < $first($net)} { set first($net) $index }
            if {$index > $last($net)} { set last($net) $index }
        }
    }
    set taken {}
    foreach net [lsort [array names sum]] {
        if {[lsearch -exact $ports $net] < 0 && ($first($net) == $last($net) || [lsearch -exact $::through $net] >= 0)} continue
        set centre [expr {$sum($net) / $count($net)}]
        for {set step 0} {$step < 400} {incr step} {
            set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.8}]
            set candidate [grid [expr {$centre + $offset}]]
            set free 1
            foreach spine $taken {
                lassign $spine other low high pair other_net
                set room 0.8
                if {[lsearch -exact $::quiet $net] >= 0 || [lsearch -exact $::quiet $other_net] >= 0} { set room 2.4 }
                if {$pair eq $net} { set room 4.0 }
                if {abs($candidate - $other) < $room && $first($net) <= $high && $low <= $last($net)} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend taken [list $candidate $first($net) $last($net) [twin $net] $net]
        set spine_x($net) $candidate
    }
}

proc wire_nets {ports} {
    global stubs track_y track_nets spine_x spine_top extend
    foreach net [lsort [array names track_nets]] {
        set joined [info exists spine_x($net)]
        set low {}
        set high {}
        foreach name $track_nets($net) {
            set xs {}
            foreach item $stubs($name) {
                if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
            }
            if {$joined} { lappend xs $spine_x($net) }
            if {[info exists extend($name,$net)]} { lappend xs {*}$extend($name,$net) }
            set xs [lsort -real $xs]
            set track $track_y($name,$net)
            if {$low eq {} || $track < $low} { set low $track }
            if {$high eq {} || $track > $high} { set high $track }
            rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$track - 0.17}] [expr {[lindex $xs end] + 0.4}] [expr {$track + 0.17}]
            if {$joined} {
                set x $spine_x($net)
                rect metal3 [expr {$x - 0.25}] [expr {$track - 0.17}] [expr {$x + 0.25}] [expr {$track + 0.17}]
                rect metal4 [expr {$x - 0.2}] [expr {$track - 0.25}] [expr {$x + 0.2}] [expr {$track + 0.25}]
                rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
            }
        }
        if {$joined} {
            set x $spine_x($net)
            rect metal4 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 1.0}]
            set spine_top($net) $high
        }
    }
}

# RESISTOR SEGMENTS
# Places one res_high_po segment with its bottom at the row and returns its centre and length.
proc segment {length} {
    global cursor row_y device_count row_top
    incr device_count
    set name "R$device_count"
    set x [expr {$cursor + $::row_shift}]
    box [grid $x]um [grid $row_y]um [grid $x]um [grid $row_y]um
    lassign [generate $name sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx 1 guard 0] \
        left lower right upper
    set ox [expr {($left + $right) / 2.0}]
    set oy [expr {($lower + $upper) / 2.0}]
    if {$upper > $row_top} { set row_top $upper }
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

# Each resistor is split into two halves at the unit that leaves the two nearest in value,
# the P half under the P side of the slice and the N half under the N side. The join is a
# virtual ground for the difference signal, so its long wire adds no lead to Gm.
proc split_point {name} {
    global segment
    lassign $::slice($name) units split gate fingers width length count remainder
    set best 1
    for {set a 1} {$a <= $count} {incr a} {
        set error [expr {abs($a * $segment - ($count - $a) * $segment - $remainder)}]
        set best_error [expr {abs($best * $segment - ($count - $best) * $segment - $remainder)}]
        if {$error < $best_error} { set best $a }
    }
    return $best
}

proc half_segments {name side} {
    lassign $::slice($name) units split gate fingers width length count remainder
    set a [split_point $name]
    return [expr {$side eq "P" ? $a : $count - $a + 1}]
}

# P half: from the source strap on top, snaking towards the join
proc half_p {name} {
    global segment
    set a [split_point $name]
    set side top
    set previous {}
    for {set i 0} {$i < $a} {incr i} {
        set seg [segment $segment]
        if {$i == 0} {
            segment_strap $seg top s${name}p
        } else {
            bar $previous $seg $side
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set previous $seg
    }
    segment_strap $previous $side rd${name}_$a
}

# N half: units from the join, then the remainder, which joins at the bottom
proc half_n {name} {
    global segment
    lassign $::slice($name) units split gate fingers width length count remainder
    set a [split_point $name]
    set left [expr {$count - $a}]
    set side [expr {$left % 2 ? "top" : "bottom"}]
    set previous {}
    for {set i 0} {$i < $left} {incr i} {
        set seg [segment $segment]
        if {$i == 0} {
            segment_strap $seg $side rd${name}_$a
        } else {
            bar $previous $seg $side
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set previous $seg
    }
    set seg [segment $remainder]
    if {$previous eq {}} {
        segment_strap $seg bottom rd${name}_$a
    } else {
        bar $previous $seg bottom
    }
    segment_strap $seg top s${name}n
}

# INPUT SLICES
# The fold devices of every slice sit together at the row centre, which holds a dummy, each
# slice's P and N mirrored about it and the slices alternating P and N towards it. The dump
# devices of each slice side are grouped outside them, in the reverse order of the fold
# devices, so that the test slice's dump devices adjoin its fold device.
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
    global cursor row_y source_xs
    lassign $::slice($name) units split gate fingers width length
    set gates [expr {$name eq "test" ? {inp inn} : {gp gn}}]
    set gate_net [lindex $gates [expr {$side eq "P" ? 0 : 1}]]
    set source s${name}[string tolower $side]
    set drain [expr {$kind eq "dump" ? "dump" : ($side eq "P" ? "foldn" : "foldp")}]
    set geometry [mos nfet_01v8_lvt $width $length 1 $cursor $row_y]
    sd_stub $geometry 0 $drain
    sd_stub $geometry 1 $source
    gate_stub $geometry $gate_net
    lappend source_xs($source) [lindex [dict get $geometry columns] 1]
    advance $geometry
}

proc input_row {} {
    global order cursor cluster_centre source_xs row_width input_width
    array unset source_xs
    if {[info exists input_width]} {
        set cursor [expr {max($cursor, ($row_width(tails_large) - $input_width) / 2.0)}]
    }
    set start $cursor
    dummy nfet_01v8_lvt 2.52 1 vss
    set folds {}
    set dumps {}
    set index 0
    foreach name $order {
        lassign $::slice($name) units split
        set side [expr {$index % 2 ? "N" : "P"}]
        set folds [concat [list [list $name $side fold]] $folds]
        for {set k 1} {$k < $split} {incr k} { lappend dumps [list $name $side dump] }
        incr index
    }
    set left [concat $dumps $folds]
    set sequence [mirrored $left]
    set half [expr {[llength $sequence] / 2}]
    set index 0
    foreach item $sequence {
        if {$index == $half} {
            # a dummy at the centre keeps the innermost foldp and foldn drains apart
            set centre [dummy nfet_01v8_lvt 2.52 1 vss]
            set cluster_centre [expr {[dict get $centre x] - $::row_shift + [dict get $centre width] / 2.0}]
        }
        input_device {*}$item
        incr index
    }
    dummy nfet_01v8_lvt 2.52 1 vss
    set input_width [expr {$cursor - $start}]
}

# Positions as near their targets as the row allows: left to right without overlap, then
# right to left inside the right edge. Items are {target-centre width}, sorted by target.
proc spread {items gap right {left 0.0}} {
    if {![llength $items]} { return {} }
    set starts {}
    set edge $left
    foreach item $items {
        lassign $item centre size
        set start [expr {max($edge, $centre - $size / 2.0)}]
        lappend starts $start
        set edge [expr {$start + $size + $gap}]
    }
    set edge [expr {$right + $gap}]
    for {set i [expr {[llength $items] - 1}]} {$i >= 0} {incr i -1} {
        set size [lindex $items $i 1]
        set start [expr {min([lindex $starts $i], $edge - $gap - $size)}]
        lset starts $i $start
        set edge $start
    }
    # then the whole row moves to put its mean error at zero, inside the edges
    set error 0.0
    foreach item $items start $starts {
        lassign $item centre size
        set error [expr {$error + $start + $size / 2.0 - $centre}]
    }
    set move [expr {-$error / [llength $items]}]
    set last [lindex $items end 1]
    set move [expr {max($move, $left - [lindex $starts 0])}]
    set move [expr {min($move, $right - [lindex $starts end] - $last)}]
    return [lmap start $starts { expr {$start + $move} }]
}

# TAIL TOP DEVICES
# Each tail top device sits under the sources of its slice side. Its drain columns carry
# the source net through the row, from the resistor below to the input devices above.
proc tail_tops {} {
    global cursor row_y source_xs tops top_width row_width
    set wanted {}
    foreach name [array names ::slice] {
        foreach side {P N} {
            set source s${name}[string tolower $side]
            set centre 0.0
            if {[info exists source_xs($source)]} {
                set xs $source_xs($source)
                set centre [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
            }
            lassign $::slice($name) units split gate fingers
            set size [expr {$fingers * 4.29 + 2.2}]
            if {[info exists top_width($name,$side)]} { set size $top_width($name,$side) }
            lappend wanted [list $name $side $centre $size]
        }
    }
    set wanted [lsort -real -index 2 $wanted]
    set right 1e9
    if {[info exists row_width(tails_large)]} { set right $row_width(tails_large) }
    set starts [spread [lmap item $wanted { lrange $item 2 3 }] 0.5 $right $cursor]
    set tops {}
    foreach item $wanted start $starts {
        lassign $item name side centre
        lassign $::slice($name) units split gate fingers
        set lower [string tolower $side]
        set geometry [mos nfet_01v8 [expr {$units * 2.0}] 4 $fingers $start $row_y]
        set columns [dict get $geometry columns]
        for {set i 0} {$i < [llength $columns]} {incr i} {
            sd_stub $geometry $i [expr {$i % 2 ? "mt${name}${lower}_1" : "s${name}${lower}"}]
        }
        sd_stub_up $geometry 0 s${name}${lower}
        gate_stub $geometry $gate
        set top_width($name,$side) [dict get $geometry width]
        lappend tops [list $name $side [lindex $columns 0]]
        advance $geometry
    }
}

# Resistor halves centred under their tail top devices. A half abuts its neighbour unless
# there is room for a dummy segment on each side of the gap.
proc resistor_row {} {
    global cursor tops row_width
    set items {}
    foreach item $tops {
        lassign $item name side centre
        lappend items [list $centre [half_segments $name $side]]
    }
    set right 1e9
    if {[info exists row_width(tails_large)]} { set right [expr {$row_width(tails_large) - 1.0}] }
    set starts [spread $items 0.0 $right]
    set open 0
    set edge 1.0
    foreach item $tops start $starts {
        lassign $item name side
        set count [half_segments $name $side]
        if {$start < $edge} { set start $edge }
        if {$open && $start < $edge + 3.0} {
            set start $edge
        } else {
            if {$open} { resistor_dummy }
            set cursor [expr {$start - 1.0}]
            resistor_dummy
        }
        set open 1
        set cursor $start
        if {$side eq "P"} { half_p $name } else { half_n $name }
        set edge $cursor
    }
    resistor_dummy
}

# ROWS, FROM THE BOTTOM UP
set rows {}
proc row {label body} { lappend ::rows $label $body }

# TAIL AND SINK ROWS
# The lower tail stacks, each row holding the P and N stacks of two slices mirrored about
# its centre. Every stack stays one device wide, as in the schematic, because a split
# stack simulates with narrower devices and moves the code law.
proc tail {name side} {
    lassign $::slice($name) units split gate
    stack nfet_01v8 [expr {$units * 2.0}] 16 3 mt$name${side}_1 $gate vss
}

row sinks {
    ring_tie [tail test p] vss
    stack nfet_01v8 3 16 3 sinkp sg vss
    stack nfet_01v8 3 16 3 sinkn sg vss
    tail test n
}
row tails_small {
    ring_tie [tail bit0 p] vss
    tail bit1 n
    tail bit1 p
    tail bit0 n
}
row tails_middle {
    ring_tie [tail bit2 p] vss
    tail bit3 n
    tail bit3 p
    tail bit2 n
}
row tails_large {
    ring_tie [tail base p] vss
    tail bit4 n
    tail bit4 p
    tail base n
}

# DEGENERATION RESISTORS AND TAIL TOP DEVICES
set order {bit3 base bit4 bit1 bit2 bit0 test}
set tops {}
set cluster_centre 0.0
# source nets cross the tail top row in the drain columns of their devices, so need no spine
set through {}
foreach name [array names slice] { lappend through s${name}p s${name}n }
row resistors {
    resistor_row
}
row tops {
    ring_tie [stack nfet_01v8 3 16 3 sgs sg vss] vss
    tail_tops
}

# INPUT ROW, WITH THE CODE SWITCHES AND INVERTERS BESIDE IT
# Each bit keeps its switch, its parking device and its inverter together, so that its
# code nets stay local.
proc code_bit {bit} {
    transistor nfet_01v8 0.42 1 1 tg$bit code$bit bn
    transistor nfet_01v8 0.42 0.15 1 tg$bit codeb$bit vss
    transistor nfet_01v8 0.42 0.15 1 codeb$bit code$bit vss
    ring_tie [transistor pfet_01v8 0.42 0.15 1 codeb$bit code$bit vdd] vdd
}

row inputs {
    foreach bit {0 1 2} { code_bit $bit }
    input_row
    foreach bit {3 4} { code_bit $bit }
    transistor nfet_01v8 0.42 0.15 1 tselb tsel vss
    ring_tie [transistor pfet_01v8 0.42 0.15 1 tselb tsel vdd] vdd
}

# FOLD GROUP, CASCODES, MAIN GATE SWITCHES AND COMMON-MODE LOOP
# The fold sources, share devices and PMOS cascodes are mirrored about the share diode MCD,
# which sits over the centre of the input row. The NMOS cascodes, main gate switches and
# DDA tails are mirrored about it next, and the DDA pairs share one centroid.
proc device {model w l d g s} {
    set geometry [transistor $model $w $l 1 $d $g $s]
    if {[string match p* $model]} { ring_tie $geometry vdd }
    return $geometry
}

row core {
    device pfet_01v8_lvt 3.6 8 sg bp vdd
    device pfet_01v8_lvt 1.2 8 dg bp vdd
    device nfet_01v8 2 1 sg cn sgs
    device nfet_01v8 4 8 dg dg vss
    if {[info exists core_inner]} {
        set cursor [expr {max($cursor, $cluster_centre - $core_inner)}]
    }
    set inner $cursor
    device pfet_01v8_lvt 6 0.5 dump dump vdd
    device nfet_01v8_lvt 0.42 0.3 gp tsel vcm
    device nfet_01v8 4 8 dsp dg vss
    device nfet_01v8_lvt 6 0.15 gp tselb inp
    device nfet_01v8 3 1 outp cn sinkp
    device pfet_01v8_lvt 10.7 8 foldp bp vdd
    device pfet_01v8_lvt 1.26 2 foldp cmd vdd
    device pfet_01v8_lvt 12 1 outp cp foldp
    set middle [dict get [device pfet_01v8_lvt 1.26 2 cmd cmd vdd] x]
    device pfet_01v8_lvt 12 1 outn cp foldn
    device pfet_01v8_lvt 1.26 2 foldn cmd vdd
    device pfet_01v8_lvt 10.7 8 foldn bp vdd
    device nfet_01v8 3 1 outn cn sinkn
    device nfet_01v8_lvt 6 0.15 gn tselb inn
    device nfet_01v8 4 8 dsn dg vss
    device nfet_01v8_lvt 0.42 0.3 gn tsel vcm
    device nfet_01v8_lvt 1 1 vdd outp dsp
    device nfet_01v8_lvt 1 1 cmd vcm dsp
    device nfet_01v8_lvt 1 1 cmd vcm dsn
    device nfet_01v8_lvt 1 1 vdd outn dsn
    set core_inner [expr {$middle - $inner + 1.5}]
}

# DRY PASS
# Five rounds, because the resistor row reads the positions of the tail top devices above
# it, they read those of the input row and their own widths, and the input row is centred
# on its own width.
set ports {inp inn outp outn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd vss}
set dry 1
for {set round 0} {$round < 5} {incr round} {
    array unset plan
    set index 0
    foreach {label body} $rows {
        row_start c$index c[expr {$index + 1}] 0.0
        uplevel #0 $body
        set row_width($label) $cursor
        incr index
    }
}
for {set index 0} {$index <= [llength $rows] / 2} {incr index} { set channel_index(c$index) $index }

# SIDEWAYS MOVES
# A row whose downward straps would have to pass the upward straps of the row below in both
# orders is moved sideways by a fraction of a micron until the order exists.
proc ordered {channel shift} {
    global plan
    if {![info exists plan($channel)]} { return 1 }
    set nets {}
    foreach item $plan($channel) {
        lassign $item net x direction
        if {$direction eq "up"} { lappend ups [list $net $x] } else { lappend downs [list $net [expr {$x + $shift}]] }
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    if {![info exists ups] || ![info exists downs]} { return 1 }
    foreach net $nets { set below($net) {} }
    foreach pair $ups {
        lassign $pair lower x
        foreach other $downs {
            lassign $other upper x2
            if {$lower ne $upper && abs($x - $x2) < 0.6} { lappend below($upper) $lower }
        }
    }
    set done {}
    while {[llength $done] < [llength $nets]} {
        set progress 0
        foreach net $nets {
            if {[lsearch -exact $done $net] >= 0} continue
            set ready 1
            foreach lower $below($net) {
                if {[lsearch -exact $done $lower] < 0} { set ready 0; break }
            }
            if {$ready} { lappend done $net; set progress 1 }
        }
        if {!$progress} { return 0 }
    }
    return 1
}

set index 0
foreach {label body} $rows {
    set shift($label) 0.0
    foreach trial {0.0 0.25 -0.25 0.5 -0.5 0.75 -0.75 1.0 -1.0 1.5 -1.5 2.0 -2.0} {
        if {[ordered c$index $trial]} {
            set shift($label) $trial
            break
        }
    }
    if {$shift($label) != 0.0} {
        foreach channel [list c$index c[expr {$index + 1}]] direction {down up} {
            if {![info exists plan($channel)]} continue
            set moved {}
            foreach item $plan($channel) {
                lassign $item net x way
                if {$way eq $direction} { set x [grid [expr {$x + $shift($label)}]] }
                lappend moved [list $net $x $way]
            }
            set plan($channel) $moved
        }
    }
    incr index
}
place_spines $ports
set dry 0

# ROWS AND CHANNELS
set y 0.0
set index 0
foreach {label body} $rows {
    set tracks [pack c$index]
    set bottom [expr {$y + 1.2 + $tracks * 0.8}]
    row_start c$index c[expr {$index + 1}] $bottom $shift($label)
    uplevel #0 $body
    channel c$index $y
    set y [expr {$row_top + 0.3}]
    incr index
}
set tracks [pack c$index]
channel c$index $y

# WIRING AND PORTS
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
