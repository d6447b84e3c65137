# OLE comparator

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin comparator
array set size [array get comparator]
foreach name {ut ni} {
    if {$size($name) % 2} {
        error "comparator: $name must be even, not $size($name)"
    }
}
set ring [leyden::steps 0.29]
set lmin [leyden::rule_grid poly.1a]
proc steps {name} {
    global size
    return [leyden::steps $size($name)]
}

# Gate fingers of a row: side, gate net and length of each in turn
proc fingers {length args} {
    set active {}
    foreach {side net} $args {
        lappend active $side $net $length
    }
    return $active
}

# Latch pfets, with the pfets of the inverters on oa and ob at either end
set cross_p [leyden::row_of pfet [steps wc] {ia ia vdd oa vdd ob vdd ib ib} \
    [fingers $lmin top oa bottom ob bottom ob top oa top oa bottom ob] {oa ia} {ob ib vdd}]

# Reset pfets of oa, ob, x and y, and the clock inverter's pfet
set reset_p [leyden::row_of pfet [steps wr] {x x vdd oa vdd clkb vdd ob vdd y y} \
    [fingers $lmin top clkb top clkb top clkb bottom phi1 bottom phi1 top clkb top clkb top clkb] {clkb vdd oa x} {phi1 vdd ob y}]

# Equal inverters from oa and ob to ia and ib, so that the set-reset
# latch, whose input capacitance follows its state, loads oa and ob alike.
# The set-reset latch is two NOR gates: q from ib and out, out from ia
# and q, each pfet stack in a row of its own.
set nor_pa [leyden::row_of pfet [steps wc] {vdd vdd na q q} [fingers $lmin top ib bottom out] {ib na} {out q vdd}]
set nor_pb [leyden::row_of pfet [steps wc] {out out nb vdd vdd} [fingers $lmin top q bottom ia] {q nb} {ia out vdd}]
set inverters [leyden::row_of nfet [steps wc] {ia ia vss ib ib} [fingers $lmin top oa bottom ob] {oa ia} {ob ib vss}]
set nor_n [leyden::row_of nfet [steps wc] {q q vss out out} [fingers $lmin top out bottom q] {out} {q vss}]
set nor_s [leyden::row_of nfet [steps wc] {q q vss out out} [fingers $lmin top ib bottom ia] {ib q} {ia out vss}]

# Latch nfets: each side's cross-coupled device, the input devices and
# the tail with the clock inverter's nfet. The straps are chosen so that
# each net of a pair has the same kind of neighbours as its partner: the
# second cross-coupled row is the first turned over, so that x and y face
# each other, and vdd or vss straps keep the clocks and s, which move as
# the latch fires, as far from oa as from ob.
set cross_a [leyden::row_of nfet [steps wc] {x x oa x x} [fingers $lmin top ob top ob] {ob oa} {x}]
set cross_b [leyden::row_of nfet [steps wc] {y y ob y y} [fingers $lmin bottom oa bottom oa] {y} {oa ob}]
set columns {s s}
set active {}
foreach drain {x y} side {top bottom} gate {pa pb} {
    for {set k 0} {$k < $size(ni)} {incr k 2} {
        lappend columns $drain s
        lappend active $side $gate [steps li] $side $gate [steps li]
    }
}
lappend columns s
set inputs [leyden::row_of nfet [steps wi] $columns $active {pa x s vss} {pb y s}]
set tail_n [leyden::row_of nfet [steps wk] {s s vss clkb clkb} [fingers $lmin top clkb bottom phi1] {clkb s} {phi1 vss}]

# Preamplifier tail: the diode on ibn at the left, then the tail fingers
set columns {ibn ibn vss}
for {set k 0} {$k < $size(ut)} {incr k 2} {
    lappend columns tail vss
}
lappend columns vss
set active [lrepeat [expr {$size(ut) + 1}] top ibn [steps lt]]
set tail [leyden::row_of nfet [steps wt] $columns $active {ibn tail} {vss}]

# The pfet rows over the nfet rows, a ring gap between the groups
set pfets [list $nor_pa $nor_pb $cross_p $reset_p]
set nfets [list $inverters $nor_s $nor_n $cross_a $cross_b $inputs $tail_n $tail]
set lowest_pfet [expr {[llength $pfets] - 1}]
lset pfets $lowest_pfet [dict replace [lindex $pfets $lowest_pfet] space [leyden::ring_gap $ring]]
set rows [concat $pfets $nfets]

# Each net of a differential pair has its partner's spine at the mirror
# place, so that pa couples to x as pb does to y, and so on outwards.
# The spines stand over the right of the rows, inside the rings, rather
# than right of them: draw_rows places them from clear beyond the widest
# row, so a negative clear moves them left until the straps it runs out
# to them just pass the widest row, or until the first spine stands at
# the rows' left edge
set nets {tail clkb q ia oa x pa pb y ob ib out s phi1}
set always {tail pa pb}
set spine_count 0
foreach net $nets {
    set straps 0
    foreach row $rows {
        incr straps [llength [lsearch -all -exact [concat [dict get $row top] [dict get $row bottom]] $net]]
    }
    if {$straps > 1 || $net in $always} {
        incr spine_count
    }
}
set side [expr {[leyden::rule_grid m3.4] - [leyden::rule_grid via2.4]}]
set pitch [expr {[leyden::contact_size via2] + 2 * $side + [leyden::rule_grid m3.2]}]
set strap_over [expr {[leyden::rule_grid via2.4a] - [leyden::rule_grid via2.4]}]
set width [lindex [leyden::probe_rows [lreverse $rows] 0 0 [leyden::rule_grid m1.2]] 1]
set space [leyden::rule_grid m3.2]
set clear [expr {max([leyden::steps 0.1] - $spine_count * $pitch + $side - $strap_over, [leyden::steps 0.2] - $width - $space)}]
set drawn [leyden::draw_rows $rows {0 0} $nets $always m3 $clear]
set placed [dict get $drawn rows]

# Rings, each row's supply strap tied to its ring
set count [llength $pfets]
foreach kind {n p} group [list [lrange $placed 0 [expr {$count - 1}]] [lrange $placed $count end]] supply {vdd vss} {
    set guard($kind) [leyden::ring_around $kind $group $ring]
    foreach row $group {
        if {[dict exists $row straps $supply]} {
            leyden::tie_ring $guard($kind) [list $row] $supply
        }
    }
}

# Preamplifier loads: one chain of 2 rs segments over the pfet ring,
# heads down, from pa (pin A) to pb (pin B), tapped to vdd at the joint
# in its middle, which lies at the bottom since rs is even. The tap lands
# on the head of segment rs + 1, level with pin A, which the joint joins
# to that of segment rs.
if {$size(rs) % 2} {
    error "comparator: rs must be even, so that the loads' joint is at the bottom, not $size(rs)"
}
set loads [leyden::place [list leyden::resistor -w $size(rw) -l $size(rl) -segments [expr {2 * $size(rs)}]] \
    -beside [dict get $guard(n) bbox] -side above -space [leyden::rule difftap.11] -align left]
set segments [dict get $loads segments]
set shift [expr {[lindex $segments $size(rs) 0] - [lindex $segments 0 0]}]
lassign [dict get $loads pins A] hx0 hy0 hx1 hy1
set tap [list [format %.3f [expr {$hx0 + $shift}]] $hy0 [format %.3f [expr {$hx1 + $shift}]] $hy1]
set inset [leyden::um [expr {max([leyden::rule_grid m1.4], [leyden::rule_grid m1.5])}]]
lassign $tap tx0 ty0 tx1 ty1
box values [expr {$tx0 + $inset}]um [expr {$ty0 + $inset}]um [expr {$tx1 - $inset}]um [expr {$ty1 - $inset}]um
paint mcon
box values ${tx0}um ${ty0}um ${tx1}um ${ty1}um
paint m1

# A point on a ring's side, on the middle of its contacts
proc ring_point {box kind side at} {
    lassign $box x0 y0 x1 y1
    set inset [expr {0.145 + ($kind eq "n" ? [leyden::rule difftap.10] : 0)}]
    switch -- $side {
        top    { return [list $at [format %.3f [expr {$y1 - $inset}]]] }
        bottom { return [list $at [format %.3f [expr {$y0 + $inset}]]] }
    }
}

# The tap down to the pfet ring, A and B over to the spines of pa and pb,
# and the loads' ring on met4 down to the nfet ring. Both runs are level
# with the heads, so A must lie left of pa's spine and B right of pb's.
set spines [dict get $drawn spines]
leyden::wire -from $tap -from_layer m1 -to [ring_point [dict get $guard(n) bbox] n top [leyden::middle $tap x]] -to_layer m1 -layer m2
set runs {}
foreach pin {A B} net {pa pb} {
    lassign [leyden::box_um [dict get $spines $net]] sx0 - sx1 sy1
    set x [leyden::middle [list $sx0 0 $sx1 0] x]
    set from [dict get $loads pins $pin]
    lappend runs [lsort -real [list [leyden::middle $from x] $x]]
    leyden::wire -from $from -from_layer m1 -to [list $x [format %.3f [expr {$sy1 - 0.2}]]] -layer m3 -bend hv
}
if {[lindex $runs 0 1] + 0.6 > [lindex $runs 1 0]} {
    error "comparator: the runs of pa and pb from the loads overlap ([join $runs { and }])"
}
set x [format %.3f [expr {[lindex [dict get $loads bbox] 0] + 1.0}]]
leyden::wire -from [ring_point [dict get $loads bbox] p bottom $x] -from_layer m1 \
    -to [ring_point [dict get $guard(p) bbox] p top $x] -to_layer m1 -layer m4

# The input pair under the nfet ring
set pair [leyden::place [list leyden::nmos_pair -w $size(win) -l $size(lin) -nf $size(nfin) -pattern ABBA] \
    -beside [dict get $guard(p) bbox] -side below -space [leyden::rule difftap.3] -align left]

# Run a pair strap out right under a spine and drop the spine onto it
proc join_spine {strap spine} {
    lassign $strap x0 y0 x1 y1
    lassign [leyden::box_um $spine] sx0 sy0 sx1 sy1
    set x [expr {($sx0 + $sx1) / 2}]
    if {$x1 < $sx1 + 0.2} {
        leyden::wire -from [list [expr {$x1 - 0.1}] [expr {($y0 + $y1) / 2}]] -to [list [expr {$sx1 + 0.2}] [expr {($y0 + $y1) / 2}]] \
            -layer m2 -width [expr {$y1 - $y0}]
    }
    leyden::wire -from [list $sx0 $sy0 $sx1 [expr {$sy0 + 0.4}]] -from_layer m3 \
        -to [list [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1] -to_layer m2 -layer m3
}
join_spine [lindex [dict get $pair straps DA] 0] [dict get $spines pa]
join_spine [lindex [dict get $pair straps DB] 0] [dict get $spines pb]
join_spine [lindex [dict get $pair straps S] 0] [dict get $spines tail]

# Join the pair's ring to the nfet ring on met1
lassign [dict get $pair bbox] px0 - - py1
lassign [dict get $guard(p) bbox] - gy0
set x [expr {$px0 + 1.0}]
leyden::wire -from [list $x [expr {$py1 - 0.115}]] -to [list $x [expr {$gy0 + 0.115}]] -layer m1

# Pins on met2
set via [leyden::um [leyden::contact_size via1]]
proc first_strap {net} {
    global drawn via
    lassign [lindex [dict get $drawn straps $net] 0] x0 y0 - y1
    return [list $x0 $y0 [expr {$x0 + $via}] $y1]
}
set labels [list \
    vdd  [first_strap vdd] \
    vss  [first_strap vss] \
    inp  [dict get $pair pins GA] \
    inn  [dict get $pair pins GB] \
    phi1 [first_strap phi1] \
    ibn  [first_strap ibn] \
    out  [first_strap out] \
]
foreach {name box} $labels {
    leyden::label_pin $name m2 $box
}

leyden::cell_end comparator
