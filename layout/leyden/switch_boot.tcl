# Generator switch_boot

# A bootstrapped nfet sampling switch from IN to OUT in the topology of Abo
# and Gray: while CK is low, C3 charges to vdd through M3, whose gate the
# doubler M1, M2, C1 and C2 lifts to about twice vdd, and M7 and M10 hold
# the switch gate G low. While CK is high, M5 puts C3 between G and the
# input through M9, so M11 sees about vdd from gate to source at every
# input level. M6 and M8 hold M5's gate at C3's bottom plate, M4 parks it
# at vdd, and M7 keeps M10 within vdd. CKB comes from an inverter of CK,
# sized to hold CKB against C2.
#
# The nfets share a p-tap ring tied to vss, M4 and the inverter's pfet an
# n-tap ring tied to vdd, and M5 an n-tap ring of its own tied to C3's top
# plate T, since its source rises above vdd. C3 (in two halves) and C1 and
# C2 are MIM arrays right of the rows' met3 spines, joined to them by met4
# jumpers level with their pins. The dummies of each array sit on its
# first bottom plate (Bt and CK).
#
# Returns a dict: bbox and pins IN, OUT, CK, vdd and vss on met2.
proc leyden::switch_boot {args} {
    set spec [dict create \
        w      [list um 1.0 [device nfet w]] \
        l      [list um 0.15 [device nfet l]] \
        nf     {int 1 {1 50}} \
        cunits {int 8 {4 64}} \
        cunit  {um 3.0 {2 30}} \
        origin {point {0 0} {}} \
    ]
    set options [parse_options switch_boot $spec $args]
    dict with options {}
    if {$cunits % 4 != 0} {
        error "switch_boot: option -cunits: $cunits is not a multiple of 4 (accepted: an integer from 4 to 64, a multiple of 4)"
    }

    set Lmin [rule_grid poly.1a]
    set small [steps 0.42]
    set one [steps 1.0]
    set width [steps 0.29]
    set ring_gap [ring_gap $width]
    set well_gap [expr {2 * ([rule_grid difftap.3] + $width + [rule_grid difftap.10]) + [rule_grid nwell.2a]}]

    # Rows from the top: M5 in its T ring, M4 and the inverter pfet in the
    # vdd ring, then every nfet in the vss ring
    set rows [list \
        [row_of pfet $small {T T Gn Gn} [list top P $Lmin] {Gn} {T P} $well_gap] \
        [row_of pfet $small {P P vdd vdd} [list top CK $Lmin] {CK} {vdd P}] \
        [inverter_row pfet [steps 4.0] $Lmin vdd $ring_gap] \
        [row_of nfet $small {E E vdd D D} [list top D $Lmin bottom E $Lmin] {D vdd} {E}] \
        [row_of nfet $one {vdd vdd T T} [list top D $Lmin] {T D} {vdd}] \
        [row_of nfet $one {Gn Gn X X} [list top vdd $Lmin] {Gn vdd} {X}] \
        [row_of nfet $small {X X vss vss} [list top CKB $Lmin] {CKB} {X vss}] \
        [row_of nfet $one {vss vss Bt IN IN} [list top CKB $Lmin bottom Gn $Lmin] {Bt CKB} {vss IN Gn}] \
        [row_of nfet [steps 1.5] {P P Bt P P} [list top CK $Lmin bottom Gn $Lmin] {P Bt CK} {Gn}] \
        [switch_row nfet [steps $w] [steps $l] $nf IN OUT Gn] \
        [inverter_row nfet [steps 2.0] $Lmin vss] \
    ]
    # Spines in an order that keeps the clocks off G and P: D beside CKB,
    # which it follows, and a supply or a driven signal beside each of the
    # others
    set nets {T Bt E vdd D CKB vss CK IN X Gn OUT P}
    lassign [lmap v $origin {steps $v}] ox oy

    set drawn [draw_rows $rows [list $ox $oy] $nets {T Bt E D CK CKB}]
    set placed [dict get $drawn rows]

    # Rings, each tied to its net
    set bbox [dict get $drawn bbox]
    foreach kind {n n p} group [list [lrange $placed 0 0] [lrange $placed 1 2] [lrange $placed 3 end]] supply {T vdd vss} {
        set ring [ring_around $kind $group $width]
        tie_ring $ring $group $supply
        set bbox [union $bbox [dict get $ring bbox]]
    }

    # C3 in two halves, and C1 and C2, as MIM arrays right of the spines,
    # C1 and C2 above C3; each array's dummies sit on its first bottom plate
    set half [expr {$cunits / 2}]
    set pattern {}
    for {set i 0} {$i < $half / 2} {incr i} {
        lappend pattern [expr {$i % 2 ? "BAAB" : "ABBA"}]
    }
    set spines [dict get $drawn spines]
    set mx [expr {[tcl::mathfunc::max {*}[lmap box [dict values $spines] {lindex $box 2}]] + 2 * [rule_grid m3.2]}]
    # Leave room under C1 and C2 for the lower of their bottom jumpers, kept
    # capm.11 from C3
    set gap [expr {[rule_grid capm.11] + [rule_grid capm.3] + [steps 2.0]}]
    set c3 [mim_array -unit $cunit -caps [list ca $half cb $half] -pattern $pattern -origin [list [um $mx] [um $oy]]]
    set c12 [mim_array -unit 3.0 -caps {c1 4 c2 4} -pattern {ABBA BAAB} \
        -origin [list [um $mx] [um [expr {[steps [lindex [dict get $c3 bbox] 3]] + $gap}]]]]
    foreach array [list $c3 $c12] {
        set bbox [union $bbox [dict get $array bbox]]
    }

    # Reach the spines on met4, each jumper level with its pin
    pushbox
    snap internal
    set reach [expr {[rule_grid capm.11] + [steps 0.6]}]
    set jumpers {}
    foreach array [list $c3 $c12] tops {{ca T cb T} {c1 E c2 D}} bottoms {{ca Bt cb Bt} {c1 CK c2 CKB}} {
        lappend jumpers {*}[mim_jumpers $array $tops $bottoms $reach]
    }
    set pad [area_pad m3.6]
    foreach {net x y} $jumpers {
        lassign [dict get $spines $net] sx0 sy0 sx1 sy1
        set land [expr {[mim_track] / 2 + [rule_grid via3.5] - [rule_grid via3.4]}]
        paint_rect m3 $sx0 [expr {min($sy0, $y - $land)}] $sx1 [expr {max($sy1, $y + $land)}]
        jumper [list $x $y [expr {($sx0 + $sx1) / 2}] $y]
        set bbox [union $bbox [box_um [grow [list $x $y $x $y] $pad]]]
    }
    popbox

    set pins [dict create]
    foreach net {IN OUT CK vdd vss} {
        dict set pins $net [dict get $drawn pins $net]
    }
    return [dict create bbox $bbox pins $pins]
}

# Join a MIM array's plates of one net and draw the met2 ends of its
# jumpers, so that no two jumpers share a level: the top-plate bus of the
# n-th top net runs up n steps above the array, and the bottom-plate bus of
# the n-th bottom net runs right past capm.11 and then down n steps.
# Buses of one net must be neighbours. Returns net, x and y of each start.
proc leyden::mim_jumpers {array tops bottoms reach} {
    set v2 [contact_size via2]
    set m2_over_v2 [expr {[rule_grid via2.4a] - [rule_grid via2.4]}]
    set pad [area_pad m3.6]
    set step [expr {max(2 * [mim_track], 2 * $pad + [rule_grid m3.2])}]
    set starts {}

    # Top plates
    set seen [dict create]
    foreach {cap net} $tops {
        lassign [lmap v [dict get $array pins $cap,top] {steps $v}] x0 y0 x1 y1
        if {[dict exists $seen $net]} {
            lassign [dict get $seen $net] fx0 - fx1
            paint_rect m2 [expr {min($x0, $fx0)}] [expr {$y0 - $m2_over_v2}] [expr {max($x1, $fx1)}] [expr {$y1 + $m2_over_v2}]
            continue
        }
        set y [expr {$y1 + [dict size $seen] * $step}]
        paint_rect m2 $x0 $y1 $x1 [expr {$y + $m2_over_v2}]
        lappend starts $net [expr {($x0 + $x1) / 2}] [expr {$y - $v2 / 2}]
        dict set seen $net [list $x0 $y0 $x1 $y1]
    }

    # Bottom plates
    set seen [dict create]
    set first {}
    foreach {cap net} $bottoms {
        lassign [lmap v [dict get $array pins $cap,bottom] {steps $v}] x0 y0 x1 y1
        if {$first eq ""} {
            set first [list $x0 $y0 $x1 $y1]
        }
        if {[dict exists $seen $net]} {
            lassign [dict get $seen $net] - fy0 - fy1
            paint_rect m2 $x0 [expr {min($y0, $fy0)}] $x1 [expr {max($y1, $fy1)}]
            continue
        }
        set n [dict size $seen]
        set x [expr {$x1 + $reach + $n * $step}]
        set y [expr {($y0 + $y1) / 2 - $n * $step}]
        paint_rect m2 $x1 $y0 [expr {$x + $v2 / 2}] $y1
        paint_rect m2 [expr {$x - $v2 / 2}] [expr {$y - $v2 / 2}] [expr {$x + $v2 / 2}] $y1
        lappend starts $net $x $y
        dict set seen $net [list $x0 $y0 $x1 $y1]
    }

    # Tie the dummies to the first bottom plate, the bus right below the ring
    lassign [lmap v [dict get $array tie] {steps $v}] tx0 ty0 tx1 ty1
    lassign $first - - - fy1
    paint_rect via2 $tx0 $ty0 $tx1 $ty1
    paint_rect m2 $tx0 $fy1 $tx1 [expr {$ty1 + $m2_over_v2}]
    return $starts
}

# A row from its column nets, its active fingers as side, gate and length
# triples, and its straps above and below; dummies of the least length go
# at both ends
proc leyden::row_of {type w columns active top bottom {space 0}} {
    set dummy [list dummy [rule_grid poly.1a]]
    set fingers [list $dummy]
    foreach {side gate l} $active {
        lappend fingers [list $side $l]
        dict set gates $side $gate
    }
    lappend fingers $dummy
    return [dict create type $type w $w columns $columns fingers $fingers \
        top $top bottom $bottom gates $gates space $space]
}

# A met4 path through points (grid steps), from met2 at its start (via2
# and via3, on pads that meet the met2 and met3 enclosure and area rules)
# to a met3 spine at its end (via3)
proc leyden::jumper {points} {
    set track [mim_track]
    set v2 [contact_size via2]
    set v3 [contact_size via3]
    set half [expr {$track / 2}]
    set m2_pad [expr {[rule_grid via2.1a] / 2 + [rule_grid via2.4a]}]
    set m3_pad [area_pad m3.6]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        paint_rect m4 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) - $half + $track}] [expr {max($y0, $y1) - $half + $track}]
    }
    lassign $points sx sy
    paint_rect m2 [expr {$sx - $m2_pad}] [expr {$sy - $v2 / 2}] [expr {$sx + $m2_pad}] [expr {$sy - $v2 / 2 + $v2}]
    paint_rect via2 [expr {$sx - $v2 / 2}] [expr {$sy - $v2 / 2}] [expr {$sx - $v2 / 2 + $v2}] [expr {$sy - $v2 / 2 + $v2}]
    paint_rect m3 [expr {$sx - $m3_pad}] [expr {$sy - $m3_pad}] [expr {$sx + $m3_pad}] [expr {$sy + $m3_pad}]
    foreach {x y} [list $sx $sy {*}[lrange $points end-1 end]] {
        paint_rect via3 [expr {$x - $v3 / 2}] [expr {$y - $v3 / 2}] [expr {$x - $v3 / 2 + $v3}] [expr {$y - $v3 / 2 + $v3}]
    }
}
