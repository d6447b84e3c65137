# OLE comparator

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin comparator
array set size [array get comparator]
foreach name {loads} {
    if {$size($name) % 2 == 0} {
        error "comparator: $name must be odd, not $size($name)"
    }
}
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

# Preamplifier loads in two rows, the second the first with pa and pb
# swapped. In each, drain columns alternate between vdd columns and the
# gates alternate, so that each side has (loads + 1) / 2 diode fingers and
# the rest cross-coupled ones in all.
set load_rows {}
foreach first {pa pb} second {pb pa} {
    set columns [list $first]
    set active {}
    for {set k 1} {$k <= $size(loads) + 1} {incr k} {
        if {$k % 2 == 0} {
            lappend columns vdd
        } else {
            lappend columns [expr {$k % 4 == 1 ? $first : $second}]
        }
    }
    lappend columns vdd
    for {set k 1} {$k <= $size(loads)} {incr k} {
        set gate [expr {$k % 2 ? $first : $second}]
        lappend active [expr {$gate eq "pa" ? "top" : "bottom"}] $gate [steps ll]
    }
    lappend load_rows [leyden::row_of pfet [steps wl] $columns $active {pa} {pb vdd}]
}

# Latch pfets, with the set-reset latch's pfets gated by oa and ob at
# either end
set cross_p [leyden::row_of pfet [steps wc] {q q vdd oa vdd ob vdd qb qb} \
    [fingers $lmin top oa bottom ob bottom ob top oa top oa bottom ob] {oa q} {ob qb vdd}]

# Reset pfets of oa, ob, x and y, and the clock inverter's pfet
set reset_p [leyden::row_of pfet [steps wr] {x x vdd oa vdd clkb vdd ob vdd y y} \
    [fingers $lmin top clkb top clkb top clkb bottom phi1 bottom phi1 top clkb top clkb top clkb] {clkb oa x} {phi1 ob y vdd}]

# Set-reset latch of two NAND gates: q from oa and qb, qb from ob and q.
# The pfets gated by oa and ob stand with the latch's pfets; each nfet
# stack has its device gated by oa or ob on top.
set nand_p [leyden::row_of pfet [steps wx] {q q vdd qb qb} [fingers $lmin top qb bottom q] {qb} {q vdd}]
set nand_n [leyden::row_of nfet [steps wc] {m1 m1 vss m2 m2} [fingers $lmin top qb bottom q] {qb m1} {q m2 vss}]
set nand_a [leyden::row_of nfet [steps wc] {q q m1 m1} [fingers $lmin top oa] {oa q} {m1}]
set nand_b [leyden::row_of nfet [steps wc] {qb qb m2 m2} [fingers $lmin top ob] {ob qb} {m2}]

# Latch nfets: each side's cross-coupled device, the input devices and
# the tail with the clock inverter's nfet
set cross_a [leyden::row_of nfet [steps wc] {x x oa x x} [fingers $lmin top ob top ob] {ob oa} {x}]
set cross_b [leyden::row_of nfet [steps wc] {y y ob y y} [fingers $lmin top oa top oa] {oa ob} {y}]
set columns {s s}
set active {}
foreach drain {x y} side {top bottom} gate {pa pb} {
    for {set k 0} {$k < $size(ni)} {incr k 2} {
        lappend columns $drain s
        lappend active $side $gate [steps li] $side $gate [steps li]
    }
}
lappend columns s
set inputs [leyden::row_of nfet [steps wi] $columns $active {pa x} {pb y s}]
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
set pfets [concat $load_rows [list $nand_p $cross_p $reset_p]]
set nfets [list $nand_a $nand_b $nand_n $cross_a $cross_b $inputs $tail_n $tail]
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
set nets {tail clkb m1 q oa x pa pb y ob qb m2 s phi1}
set always {tail}
set spines 0
foreach net $nets {
    set straps 0
    foreach row $rows {
        incr straps [llength [lsearch -all -exact [concat [dict get $row top] [dict get $row bottom]] $net]]
    }
    if {$straps > 1 || $net in $always} {
        incr spines
    }
}
set side [expr {[leyden::rule_grid m3.4] - [leyden::rule_grid via2.4]}]
set pitch [expr {[leyden::contact_size via2] + 2 * $side + [leyden::rule_grid m3.2]}]
set strap_over [expr {[leyden::rule_grid via2.4a] - [leyden::rule_grid via2.4]}]
set width [lindex [leyden::probe_rows [lreverse $rows] 0 0 [leyden::rule_grid m1.2]] 1]
set space [leyden::rule_grid m3.2]
set clear [expr {max([leyden::steps 0.1] - $spines * $pitch + $side - $strap_over, [leyden::steps 0.2] - $width - $space)}]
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
set spines [dict get $drawn spines]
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
    out  [first_strap qb] \
]
foreach {name box} $labels {
    leyden::label_pin $name m2 $box
}

leyden::cell_end comparator
