# Bias cell, a constant-gm reference and its branches

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin bias
set wn [leyden::steps $bias(wn)]
set ln [leyden::steps $bias(ln)]
set wp [leyden::steps $bias(wp)]
set lp [leyden::steps $bias(lp)]
set ring [leyden::steps 0.29]
if {$bias(fingers) % 2} {
    error "bias: fingers must be even, not $bias(fingers)"
}

# Fingers in a row of the branches and the core's mirror devices. The
# resistor stands beside the nfet rows, so the pfet rows may be as much
# wider as it is. Of 8 to 18 nfet and 8 to 16 pfet fingers a row, these
# give the least area.
set nfet_fingers 10
set pfet_fingers 12

# Columns of each device's fingers between the supply and its drain, in
# pairs that share the supply column
proc columns {supply drains} {
    global bias
    set columns [list $supply $supply]
    foreach drain $drains {
        for {set k 0} {$k < $bias(fingers)} {incr k 2} {
            lappend columns $drain $supply
        }
    }
    return [lappend columns $supply]
}

# Gate bar side, net and length of count fingers
proc gates {side net length count} {
    set active {}
    for {set k 0} {$k < $count} {incr k} {
        lappend active $side $net $length
    }
    return $active
}

# Share devices of copies units among rows of fingers each, largest
# first, each into the first row with room or else a new row. Returns the
# drains of each row, one for each unit of bias(fingers) fingers.
proc pack {devices fingers} {
    global bias
    set rows {}
    foreach {drain copies} [lsort -stride 2 -index 1 -integer -decreasing $devices] {
        set need [expr {$copies * $bias(fingers)}]
        if {$need > $fingers} {
            error "bias: $drain needs $need fingers, more than the $fingers of a row"
        }
        set placed 0
        for {set k 0} {$k < [llength $rows]} {incr k} {
            lassign [lindex $rows $k] free drains
            if {$need <= $free} {
                lset rows $k [list [expr {$free - $need}] [concat $drains [lrepeat $copies $drain]]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows [list [expr {$fingers - $need}] [lrepeat $copies $drain]]
        }
    }
    return [lmap row $rows {lindex $row 1}]
}

# Straps of a row: the gate net and half the drains above, the supply and
# the rest below
proc straps {gate supply drains} {
    set others [lsearch -all -inline -exact -not [lsort -unique $drains] $gate]
    set half [expr {[llength $others] / 2}]
    return [list [concat $gate [lrange $others 0 [expr {$half - 1}]]] [concat $supply [lrange $others $half end]]]
}

proc mirror_row {type w l gate supply drains} {
    lassign [straps $gate $supply $drains] top bottom
    set count [expr {[llength $drains] * $::bias(fingers)}]
    return [leyden::row_of $type $w [columns $supply $drains] [gates top $gate $l $count] $top $bottom]
}

# Devices of each kind: the core's own mirror devices, then the branches
# from bias_branches, sourced ones (p...) from pfets and sunk ones (n...)
# from nfets
set sourced {PG 1 NG 1}
set sunk {NG 1 SU 1}
foreach name [lsort [array names bias_branches]] {
    switch -- [string index $name 0] {
        p { lappend sourced $name $bias_branches($name) }
        n { lappend sunk $name $bias_branches($name) }
        default { error "bias: branch $name is neither sourced (p...) nor sunk (n...)" }
    }
}

# The start-up pull-up's row, then the pfet rows
set rows [list [leyden::row_of pfet [leyden::steps $bias(ws)] {vstart vstart SU SU} \
    [list bottom NG [leyden::steps $bias(ls)]] {SU} {vstart NG}]]
foreach drains [pack $sourced $pfet_fingers] {
    lappend rows [mirror_row pfet $wp $lp PG vdd $drains]
}
set pfets [llength $rows]

# The nfet rows, and at the bottom MN2 with the start-up injector MS3 on
# its left. MN2 has k times the fingers of MN1, and the RS strap next to
# its diffusion meets the resistor's pin A.
set mn2 [expr {$bias(k) * $bias(fingers)}]
set pg_rs {}
for {set k 0} {$k <= $mn2} {incr k} {
    lappend pg_rs [expr {$k % 2 ? "RS" : "PG"}]
}
foreach drains [pack $sunk $nfet_fingers] {
    lappend rows [mirror_row nfet $wn $ln NG vss $drains]
}
lappend rows [leyden::row_of nfet $wn [concat vss vss $pg_rs [lindex $pg_rs end]] \
    [concat [list bottom SU $ln] [gates top NG $ln $mn2]] {NG SU} {RS PG vss}]
set last [expr {[llength $rows] - 1}]
set lowest_pfet [expr {$pfets - 1}]

# RS strap's middle in the drawn rows, in grid steps
proc rs_middle {placed} {
    lassign [lindex [dict get [lindex $placed end] straps RS] 0] - y0 - y1
    return [expr {($y0 + $y1) / 2}]
}

# The resistor stands right of the nfet ring with pin A level with the RS
# strap. Probe the rows to find the strap, then move the pfet rows up as
# far as the resistor's ring would otherwise come within difftap.11 of the
# pfet ring's nwell.
set resistor_call [list leyden::resistor -w $bias(rw) -l $bias(rl) -segments $bias(rsegments)]
set probe [leyden::probe $resistor_call]
lassign [lmap v [dict get $probe bbox] {leyden::steps $v}] - resistor_y0 - resistor_y1
lassign [lmap v [dict get $probe pins A] {leyden::steps $v}] - pin_y0 - pin_y1
set room [leyden::ring_gap $ring]
lset rows $lowest_pfet [dict replace [lindex $rows $lowest_pfet] space $room]
set placed [dict get [leyden::probe {leyden::draw_rows $rows {0 0} {}}] rows]
set resistor_bottom [expr {[rs_middle $placed] - ($pin_y0 + $pin_y1) / 2 + $resistor_y0}]
set resistor_top [expr {$resistor_bottom + $resistor_y1 - $resistor_y0}]
lassign [dict get [lindex $placed $lowest_pfet] bbox] - pfet_bottom
set well [expr {[leyden::rule_grid difftap.3] + $ring + [leyden::rule_grid difftap.10]}]
set limit [expr {$pfet_bottom - $well - [leyden::rule_grid difftap.11]}]
set room [expr {$room + max(0, $resistor_top - $limit)}]
lset rows $lowest_pfet [dict replace [lindex $rows $lowest_pfet] space $room]
set drawn [leyden::draw_rows $rows {0 0} {}]
set placed [dict get $drawn rows]
if {[rs_middle $placed] - ($pin_y0 + $pin_y1) / 2 + $resistor_y0 != $resistor_bottom} {
    error "bias: the RS strap moved when the pfet rows moved up"
}

# Rings, each row's supply strap tied to its ring
foreach kind {n p} group [list [lrange $placed 0 $lowest_pfet] [lrange $placed $pfets end]] supply {vdd vss} {
    set guard($kind) [leyden::ring_around $kind $group $ring]
    foreach row $group {
        if {[dict exists $row straps $supply]} {
            leyden::tie_ring $guard($kind) [list $row] $supply
        }
    }
}

# The resistor: B tied down to its ring, the ring joined to the nfet
# ring on met1, and A dropped onto the RS strap, which is run on past A
# if it stops short
lassign [lmap v [dict get $guard(p) bbox] {leyden::steps $v}] - ring_y0 ring_x1 ring_y1
set resistor [{*}$resistor_call -origin [list [leyden::um [expr {$ring_x1 + [leyden::rule_grid difftap.3]}]] [leyden::um $resistor_bottom]]]
lassign [dict get $resistor pins B] bx0 - bx1 -
lassign [dict get $resistor pins sub] - sy0 - sy1
leyden::wire -from [dict get $resistor pins B] -from_layer m1 \
    -to [list [expr {($bx0 + $bx1) / 2}] [expr {($sy0 + $sy1) / 2}]] -to_layer m1 -layer m1
lassign [dict get $resistor bbox] rx0 ry0 - ry1
set joint [expr {(max($ry0, [leyden::um $ring_y0]) + min($ry1, [leyden::um $ring_y1])) / 2}]
leyden::wire -from [list [expr {[leyden::um $ring_x1] - 0.1}] $joint] -to [list [expr {$rx0 + 0.1}] $joint] -layer m1 -width 0.5
lassign [dict get $resistor pins A] ax0 - ax1 -
set ax [expr {($ax0 + $ax1) / 2}]
lassign [leyden::box_um [lindex [dict get [lindex $placed $last] straps RS] 0]] - sy0 - sy1
set sy [expr {($sy0 + $sy1) / 2}]
set end [lindex [dict get $drawn bbox] 2]
if {$end < $ax1 + 0.2} {
    leyden::wire -from [list [expr {$end - 0.1}] $sy] -to [list [expr {$ax1 + 0.2}] $sy] -layer m2 -width [expr {$sy1 - $sy0}]
}
leyden::wire -from [list $ax $sy] -to [list [expr {$ax - 0.2}] $sy0 [expr {$ax + 0.2}] $sy1] -to_layer m2 -layer m1

# Join the straps of each signal net in different rows on met3, each net
# over its own finger of the lowest row, clear of the contact columns
set rows_of [dict create]
foreach row $placed {
    dict for {net boxes} [dict get $row straps] {
        dict lappend rows_of $net {*}$boxes
    }
}
set centres [dict get [lindex $placed end] centres]
set k 0
foreach net [lsort [dict keys $rows_of]] {
    set boxes [dict get $rows_of $net]
    if {$net in {vdd vss} || [llength $boxes] < 2} {
        continue
    }
    set x [leyden::um [lindex $centres [incr k]]]
    foreach upper [lrange $boxes 0 end-1] lower [lrange $boxes 1 end] {
        set ends {}
        foreach box [list $upper $lower] {
            lassign [leyden::box_um $box] - y0 - y1
            lappend ends [list [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1]
        }
        leyden::wire -from [lindex $ends 0] -from_layer m2 -to [lindex $ends 1] -to_layer m2 -layer m3
    }
}

# Pins on met2, each on its net's first strap from the top
set via [leyden::um [leyden::contact_size via1]]
foreach net [concat vdd vss vstart [lsort [array names bias_branches]]] {
    lassign [leyden::box_um [lindex [dict get $rows_of $net] 0]] x0 y0 - y1
    leyden::label_pin $net m2 [list $x0 $y0 [expr {$x0 + $via}] $y1]
}

leyden::cell_end bias
