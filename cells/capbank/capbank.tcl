drc off
cellname rename (UNNAMED) capbank

# FLOORPLAN
# One letter per unit, top row first: A and a are CA with the top plate on ap and on an,
# B and b are CB with the top plate on bp and on bn, P and N are CX on the plus and minus side.
# The right half is the left half turned about the centre with plus and minus exchanged.
# Most units of CB columns 1, 7, 10 and 16 take the polarity of the CA unit beside them, and 1 and 16
# also carry their plus track on the right, so about as much CA-CB coupling goes plus to plus as
# plus to minus.
# The CB units beside each CX unit have their bottom plate on the B wire of that CX unit, so the
# coupling between their plates adds to CX instead of cancelling it.
set floorplan {
    ABAaAaABBNBaBaAaba
    abaAaAabBNBAbAaABA
    ABAaAaABBNBaBaAaba
    abaAaAabBNBAbAaABA
    ABAaABABBNBaBaAaba
    abaAaBabBNBAbAaABA
    ABAaAbABBbbaBaAaba
    abaAaBabPbBAbAaABA
    ABAaAbAbPbbabaAaba
    abaAaBabPbBAaAaABA
    ABAaAbAbPbbaAaAaba
    abaAaBabPbBAaAaABA
    ABAaAbAbPbbaAaAaba
}
set plates {A {ap an} a {an ap} B {bp bn} b {bn bp} P {bp inp} N {bn inn}}
set side {ap 0 bp 0 inn 0 an 1 bn 1 inp 1}
set rows [llength $floorplan]
set columns [string length [lindex $floorplan 0]]
set pitch_x 8.70
set pitch_y 8.95
set tracks {1.765 5.365}
set swapped {1 16}        ;# plus track on the right

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc origin {row column} {
    global pitch_x pitch_y rows
    return [list [expr {$column * $pitch_x}] [expr {($rows - 1 - $row) * $pitch_y}]]
}

proc track {column net} {
    global pitch_x tracks side swapped
    set position [dict get $side $net]
    if {$column in $swapped} {set position [expr {1 - $position}]}
    return [expr {$column * $pitch_x + [lindex $tracks $position]}]
}

# UNIT
# The 7.13 um square cap_mim_m3_1, with the top plate contacted along its north edge and the
# bottom plate along its south edge. Magic counts metal4 over the bottom plate as wiring
# capacitance even where the MIM lies between, and a full top-plate sheet added about 5 fF a unit.
proc unit {row column {dummy 0}} {
    lassign [origin $row $column] x y
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.43}] [expr {$x + 7.27}] [expr {$y + 7.27}]
    rect mimcap $x $y [expr {$x + 7.13}] [expr {$y + 7.13}]
    rect mimcc [expr {$x + 0.24}] [expr {$y + 6.57}] [expr {$x + 6.89}] [expr {$y + 6.89}]
    rect m4 [expr {$x + 0.235}] [expr {$y + 6.565}] [expr {$x + 6.895}] [expr {$y + 6.895}]
    rect via3 [expr {$x + 0.235}] [expr {$y - 0.40}] [expr {$x + 6.895}] [expr {$y - 0.08}]
    rect m4 [expr {$x + 0.23}] [expr {$y - 0.405}] [expr {$x + 6.90}] [expr {$y - 0.075}]
    if {$dummy} {            ;# both contacts shorted on the west edge
        rect m4 [expr {$x + 0.235}] [expr {$y - 0.405}] [expr {$x + 0.565}] [expr {$y + 6.895}]
    }
}

# Via4 landings for the top plate (north of the unit) and the bottom plate (south)
proc flag {row column net edge} {
    global pitch_y landings
    lassign [origin $row $column] x y
    set xc [track $column $net]
    if {$edge eq "top"} {
        set y0 [expr {$y + 6.895}]
    } else {
        set y0 [expr {$y - $pitch_y + 7.295}]
        rect m4 [expr {$xc - 0.59}] $y0 [expr {$xc + 0.59}] [expr {$y - 0.075}]
    }
    rect via4 [expr {$xc - 0.59}] $y0 [expr {$xc + 0.59}] [expr {$y0 + 1.18}]
    dict lappend landings "$column $net" $y0
}

# ARRAY
set landings [dict create]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [dict get $plates [string index [lindex $floorplan $row] $column]] top bottom
        unit $row $column
        flag $row $column $top top
        flag $row $column $bottom bottom
    }
}

# DUMMY RING
# Both plates of every dummy are tied to vss through one closed metal4 ring.
for {set column -1} {$column <= $columns} {incr column} {
    foreach row [list -1 $rows] {
        unit $row $column 1
        lassign [origin $row $column] x y
        if {$column < $columns} {
            rect m4 [expr {$x + 6.895}] [expr {$y + 6.565}] [expr {$x + $pitch_x + 0.235}] [expr {$y + 6.895}]
        }
    }
}
foreach column [list -1 $columns] {
    for {set row 0} {$row < $rows} {incr row} {
        unit $row $column 1
    }
    for {set row -1} {$row < $rows} {incr row} {
        lassign [origin $row $column] x y
        rect m4 [expr {$x + 0.235}] [expr {$y - $pitch_y + 6.895}] [expr {$x + 0.565}] [expr {$y - 0.405}]
    }
}

# PERIPHERY BUSES
# Metal4 buses above and below the array, inner to outer. The lower stack mirrors the upper one
# about the array centre with plus and minus exchanged.
lassign [origin -1 0] x y_top
lassign [origin $rows 0] x y_bottom
set index 0
foreach net {bp bn ap an vss} mirror {bn bp an ap vss} {
    set y0 [expr {$y_top + 7.935 + 1.5 * $index}]
    dict set bus_top $net [list $y0 [expr {$y0 + 1.2}]]
    set y1 [expr {$y_bottom - 0.805 - 1.5 * $index}]
    dict set bus_bottom $mirror [list [expr {$y1 - 1.2}] $y1]
    incr index
}
set edge_top [expr {[lindex [dict get $bus_top vss] 1] + 0.6}]
set edge_bottom [expr {[lindex [dict get $bus_bottom vss] 0] - 0.6}]

# COLUMN TRACKS
# Metal5 over each column. Where two nets share a track position in one column, the upper
# one leaves at the top and the lower one at the bottom; the others reach both bus stacks.
# The CX inputs have no bus and run on to the cell edge.
set reach [dict create]
dict for {key ys} $landings {
    lassign $key column net
    set xc [track $column $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 1.18}]
    set y0 [expr {$low - 0.15}]
    set y1 [expr {$high + 0.15}]
    set ends {}
    dict for {other others} $landings {
        lassign $other column_other net_other
        if {$column_other != $column || $net_other eq $net} continue
        if {[dict get $side $net_other] != [dict get $side $net]} continue
        lappend ends [expr {[tcl::mathfunc::min {*}$others] > $low ? "bottom" : "top"}]
    }
    if {$ends eq {}} {set ends {top bottom}}
    foreach end $ends {
        set buses [set bus_$end]
        if {![dict exists $buses $net]} {
            if {$end eq "top"} {set y1 $edge_top} else {set y0 $edge_bottom}
            continue
        }
        lassign [dict get $buses $net] b0 b1
        rect via4 [expr {$xc - 0.59}] [expr {$b0 + 0.01}] [expr {$xc + 0.59}] [expr {$b1 - 0.01}]
        dict lappend reach "$end $net" $xc
        if {$end eq "top"} {set y1 [expr {$b1 + 0.15}]} else {set y0 [expr {$b0 - 0.15}]}
    }
    rect m5 [expr {$xc - 0.8}] $y0 [expr {$xc + 0.8}] $y1
}

# Each bus runs between its outermost tracks; vss spans the ring to meet the dummy risers.
set ring_left [expr {-$pitch_x + 0.235}]
set ring_right [expr {$columns * $pitch_x + 6.895}]
dict for {key xs} $reach {
    lassign $key end net
    lassign [dict get [set bus_$end] $net] y0 y1
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.7}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.7}] $y1
}
foreach end {top bottom} {
    lassign [dict get [set bus_$end] vss] y0 y1
    rect m4 $ring_left $y0 $ring_right $y1
}
foreach column [list -1 $columns] {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x + 0.235}] [expr {$y_top + 6.565}] [expr {$x + 0.565}] [lindex [dict get $bus_top vss] 1]
    rect m4 [expr {$x + 0.235}] [lindex [dict get $bus_bottom vss] 0] [expr {$x + 0.565}] [expr {$y_bottom - 0.405}]
}

# SUBSTRATE TIES
# A p+ tap stacked up to metal4 under each end of both vss buses
foreach end {top bottom} {
    lassign [dict get [set bus_$end] vss] y0 y1
    foreach x0 [list [expr {$ring_left + 0.5}] [expr {$ring_right - 4.5}]] {
        set x1 [expr {$x0 + 4.0}]
        rect psd $x0 $y0 $x1 $y1
        foreach layer {li m1 m2 m3} {
            rect $layer [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        }
        foreach layer {psc mcon via via2 via3} {
            rect $layer [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
        }
    }
}

# PORTS
proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
foreach net {ap an bp bn} {
    lassign [dict get $bus_top $net] y0 y1
    set x0 [expr {[tcl::mathfunc::min {*}[dict get $reach "top $net"]] - 0.7}]
    port_label $net m4 $x0 $y0 [expr {$x0 + 1.2}] $y1
}
lassign [dict get $bus_top vss] y0 y1
port_label vss m4 $ring_left $y0 [expr {$ring_left + 1.2}] $y1
set x [track [expr {$columns / 2 - 1}] inp]
port_label inp m5 [expr {$x - 0.8}] $edge_bottom [expr {$x + 0.8}] [expr {$edge_bottom + 1.6}]
set x [track [expr {$columns / 2}] inn]
port_label inn m5 [expr {$x - 0.8}] [expr {$edge_top - 1.6}] [expr {$x + 0.8}] $edge_top

select top cell
gds write capbank.gds
quit -noprompt
