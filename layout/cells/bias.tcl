# Bias cell, a constant-gm reference and its branches

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin bias
set Lmin [leyden::rule_grid poly.1a]
set wn [leyden::steps $bias(wn)]
set ln [leyden::steps $bias(ln)]
set wp [leyden::steps $bias(wp)]
set lp [leyden::steps $bias(lp)]
set ring [leyden::steps 0.29]

# Columns of each device's fingers between the supply and its drain, in
# pairs that share the supply column
proc devices {supply drains} {
    global bias
    if {$bias(fingers) % 2} {
        error "bias: fingers must be even, not $bias(fingers)"
    }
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

# Rows from the top: the start-up pull-up and the pfets in the vdd ring,
# then the nfets in the vss ring. MN2 has k times the fingers of MN1.
set mn2 [expr {$bias(k) * $bias(fingers)}]
set pg_rs {}
for {set k 0} {$k <= $mn2} {incr k} {
    lappend pg_rs [expr {$k % 2 ? "RS" : "PG"}]
}
set rows [list \
    [leyden::row_of pfet [leyden::steps $bias(ws)] {vstart vstart SU SU} [list bottom NG [leyden::steps $bias(ls)]] {SU} {vstart NG}] \
    [leyden::row_of pfet $wp [devices vdd {PG NG ptail pcas}] [gates top PG $lp [expr {4 * $bias(fingers)}]] {PG ptail pcas} {vdd NG}] \
    [leyden::row_of pfet $wp [devices vdd {pcmp1 pcmp2 pcmfb}] [gates top PG $lp [expr {3 * $bias(fingers)}]] {PG pcmp1 pcmp2} {vdd pcmfb} [leyden::ring_gap $ring]] \
    [leyden::row_of nfet $wn [concat vss vss $pg_rs [lindex $pg_rs end]] [concat [list bottom SU $ln] [gates top NG $ln $mn2]] {NG RS} {vss PG SU}] \
    [leyden::row_of nfet $wn [devices vss {NG SU ntail ncas}] [gates top NG $ln [expr {4 * $bias(fingers)}]] {NG SU ntail} {vss ncas}] \
    [leyden::row_of nfet $wn [devices vss {ncmp1 ncmp2 ncmfb}] [gates top NG $ln [expr {3 * $bias(fingers)}]] {NG ncmp1 ncmp2} {vss ncmfb}] \
]
set nets {vdd vss PG NG SU RS vstart ptail pcas pcmp1 pcmp2 pcmfb ntail ncas ncmp1 ncmp2 ncmfb}
set clear [expr {[leyden::rule_grid difftap.3] + $ring}]
set drawn [leyden::draw_rows $rows {0 0} $nets {RS} m1 $clear]
set placed [dict get $drawn rows]

# Rings, each tied to its supply
set devices [dict get $drawn bbox]
foreach kind {n p} group [list [lrange $placed 0 2] [lrange $placed 3 end]] supply {vdd vss} {
    set guard [leyden::ring_around $kind $group $ring]
    leyden::tie_ring $guard $group $supply
    set devices [leyden::union $devices [dict get $guard bbox]]
}

# The resistor right of the devices: B tied down to its ring, A run on
# met3 to the end of the RS strap and the ring to the end of the lowest
# vss strap, both past the spines
set resistor [leyden::place [list leyden::resistor -w $bias(rw) -l $bias(rl) -segments $bias(rsegments)] \
    -beside $devices -side right -space 1.0 -align bottom]
lassign [dict get $resistor pins B] bx0 by0 bx1 by1
lassign [dict get $resistor pins sub] sx0 sy0 sx1 sy1
leyden::wire -from [dict get $resistor pins B] -from_layer m1 \
    -to [list [expr {($bx0 + $bx1) / 2}] [expr {($sy0 + $sy1) / 2}]] -to_layer m1 -layer m1
set end [lindex [dict get $drawn bbox] 2]
proc strap_end {rows net end which} {
    set boxes {}
    foreach row $rows {
        if {[dict exists $row straps $net]} {
            lappend boxes {*}[dict get $row straps $net]
        }
    }
    lassign [leyden::box_um [lindex $boxes $which]] - y0 - y1
    return [list [expr {$end - 0.6}] $y0 $end $y1]
}
leyden::wire -from [dict get $resistor pins A] -from_layer m1 -to [strap_end $placed RS $end 0] -to_layer m2 -layer m3 -bend vh
leyden::wire -from [dict get $resistor pins sub] -from_layer m1 -to [strap_end $placed vss $end end] -to_layer m2 -layer m3

# Pins on met2
dict for {pin box} [dict get $drawn pins] {
    if {$pin ni {PG NG SU RS}} {
        leyden::label_pin $pin m2 $box
    }
}

leyden::cell_end bias
