# Generator switch_boot

# Bootstrapped switch M11 from IN to OUT after Abo and Gray. While CK is
# low, M3 charges C3 (plates T and Bt) to vdd and M7 and M10 hold G low.
# While CK is high, M5 joins T to G, M9 joins Bt to IN and M13 lifts X, so
# G starts from vdd and ends near IN + vdd. M3 is a pfet gated by G, which
# turns it off as G rises without a clock doubler. M3 and M5 sit in an
# n-tap ring tied to T, since their well must follow T above vdd.
proc leyden::switch_boot {args} {
    variable boot_size
    set spec [dict create \
        w      [list um 1.0 [device nfet w]] \
        l      [list um 0.15 [device nfet l]] \
        nf     {int 1 {1 50}} \
        cunits {int 8 {1 64}} \
        cunit  {um 3.0 {2 30}} \
        cplace {enum over {over beside}} \
        origin {point {0 0} {}} \
    ]
    set options [parse_options switch_boot $spec $args]
    dict with options {}

    foreach device {M3 M4 M5 M6 M7 M8 M9 M10 M12 M13 MNI MPI} {
        set W($device) [steps $boot_size($device,w)]
        set L($device) [steps $boot_size($device,l)]
    }
    foreach {a b} {M3 M5 M4 M13 M7 M10 M12 M9 M6 M8} {
        if {$W($a) != $W($b)} {
            error "switch_boot: helpers $a and $b share a row and need one width, not $boot_size($a,w) and $boot_size($b,w) um"
        }
    }
    set width [steps 0.29]
    set ring_gap [ring_gap $width]
    set well_gap [expr {2 * ([rule_grid difftap.3] + $width + [rule_grid difftap.10]) + [rule_grid nwell.2a]}]

    # Rows from the top: M3 and M5 in the T ring, M4, M13 and the inverter
    # pfet in the vdd ring, then every nfet in the vss ring
    set rows [list \
        [row_of pfet $W(M3) {vdd vdd T Gn Gn} [list top Gn $L(M3) bottom P $L(M5)] {Gn T} {vdd P} $well_gap] \
        [row_of pfet $W(M4) {P P vdd X X} [list top CK $L(M4) bottom CKB $L(M13)] {vdd CK} {P X CKB}] \
        [inverter_row pfet $W(MPI) $L(MPI) vdd $ring_gap] \
        [row_of nfet $W(M7) {Gn Gn X vss vss} [list top vdd $L(M7) bottom CKB $L(M10)] {X vdd} {Gn vss CKB}] \
        [row_of nfet $W(M12) {vss vss Bt IN IN} [list top CKB $L(M12) bottom Gn $L(M9)] {Bt CKB} {vss IN Gn}] \
        [row_of nfet $W(M6) {P P Bt P P} [list top CK $L(M6) bottom Gn $L(M8)] {Bt CK} {P Gn}] \
        [switch_row nfet [steps $w] [steps $l] $nf IN OUT Gn] \
        [inverter_row nfet $W(MNI) $L(MNI) vss] \
    ]
    set nets {T Bt vdd CKB vss CK IN X OUT Gn P}
    lassign [lmap v $origin {steps $v}] ox oy

    # Spines on met1 clear of the rings' met1
    set clear [expr {[rule_grid difftap.3] + $width}]
    set drawn [draw_rows $rows [list $ox $oy] $nets {} m1 $clear]
    set placed [dict get $drawn rows]

    # Rings, each tied to its net
    set devices [dict get $drawn bbox]
    foreach kind {n n p} group [list [lrange $placed 0 0] [lrange $placed 1 2] [lrange $placed 3 end]] supply {T vdd vss} {
        set ring [ring_around $kind $group $width]
        tie_ring $ring $group $supply
        set devices [union $devices [dict get $ring bbox]]
    }

    pushbox
    set saved_snap [snap]
    snap internal
    lassign [lmap v $devices {steps $v}] dx0 dy0 dx1 dy1
    set v2 [contact_size via2]
    set m2_over_v2 [expr {[rule_grid via2.4a] - [rule_grid via2.4]}]
    set m3_over_v2 [expr {[rule_grid m3.4] - [rule_grid via2.4]}]
    set pad [area_pad m3.6]
    set unit [steps $cunit]
    set space [rule_grid capm.2a]

    # Bt lands on a via2 at the left end of its strap (over) or past its
    # right end (beside), and C3 starts right of it
    lassign [first_strap $placed Bt] bx0 by0 bx1 by1
    if {$cplace eq "over"} {
        set vx [expr {$bx0 + $m2_over_v2}]
    } else {
        set vx [expr {$dx1 + $m2_over_v2}]
        paint_rect m2 $bx1 $by0 [expr {$vx + $v2 + $m2_over_v2}] $by1
    }
    set vy [expr {($by0 + $by1 - $v2) / 2}]
    paint_rect via2 $vx $vy [expr {$vx + $v2}] [expr {$vy + $v2}]
    set x0 [expr {$vx + $v2 + [rule_grid capm.8] - [rule_grid via2.4]}]

    # The units' top edge keeps capm.11 from T's met3 on its strap; take
    # the column count that gives the least bounding box
    lassign [first_strap $placed T] tx0 ty0 tx1 ty1
    set iy [expr {($ty0 + $ty1) / 2}]
    set y1 [expr {$iy - $pad - [rule_grid capm.11]}]
    set plate [rule_grid capm.3]
    set best {}
    for {set columns 1} {$columns <= $cunits} {incr columns} {
        set high [expr {($cunits + $columns - 1) / $columns}]
        set x1 [expr {$x0 + $columns * $unit + ($columns - 1) * $space + $plate}]
        set y0 [expr {$y1 - $high * $unit - ($high - 1) * $space - $plate}]
        set area [expr {(max($x1, $dx1 + 2 * $pad) - $dx0) * (max($iy + $pad, $dy1) - min($y0, $dy0))}]
        if {$best eq "" || $area < [lindex $best 1]} {
            set best [list $columns $area]
        }
    }
    set cap [mim_block $cunits $unit [lindex $best 0] $x0 $y1]
    lassign [grow $cap $plate] px0 py0 px1 py1

    # Join the via2's met3 pad to the plate
    set px [expr {$vx - $m3_over_v2}]
    paint_rect m3 $px [expr {min($vy - $m3_over_v2, $py0)}] [expr {$vx + $v2 + $m3_over_v2}] [expr {max($vy + $v2 + $m3_over_v2, $py1)}]

    # T's via stack sits past the end of its strap, or on it right above
    # the units where they reach that far, so that its met4 riser lies
    # either clear of the top-plate sheet or within it
    set track [mim_track]
    set half [expr {$track / 2}]
    lassign $cap cx0 cy0 cx1 cy1
    set ix [expr {$dx1 + $pad}]
    if {$ix - $half < $cx1 + [rule_grid m4.5b]} {
        set ix [expr {min(max($ix, $cx0 + $half), $cx1 - $half)}]
    }
    if {$ix + $pad > $tx1} {
        paint_rect m2 $tx1 $ty0 [expr {$ix + $v2 / 2 + $m2_over_v2}] $ty1
    }
    via_stack $ix $iy

    # Run met4 from the top plates along their top edge and up to T's stack
    paint_rect m4 [expr {min($ix - $half, $cx1 - $track)}] [expr {$cy1 - $track}] [expr {max($ix + $half, $cx1)}] $cy1
    paint_rect m4 [expr {$ix - $half}] [expr {$cy1 - $track}] [expr {$ix + $half}] [expr {$iy + $half}]
    snap $saved_snap
    popbox

    set bbox [union $devices [box_um [list [expr {min($px, $px0)}] $py0 [expr {max($px1, $ix + $pad)}] [expr {max($py1, $iy + $pad)}]]]]
    set cap_um [box_um $cap]
    set overlap [expr {max(0.0, min([lindex $cap_um 2], [lindex $devices 2]) - max([lindex $cap_um 0], [lindex $devices 0])) \
        * max(0.0, min([lindex $cap_um 3], [lindex $devices 3]) - max([lindex $cap_um 1], [lindex $devices 1]))}]

    set pins [dict create]
    foreach net {IN OUT CK vdd vss} {
        dict set pins $net [dict get $drawn pins $net]
    }
    return [dict create bbox $bbox pins $pins devices $devices cap $cap_um overlap [format %.3f $overlap] \
        strips [dict get $drawn strips]]
}

# The first strap of a net in placed rows, from the top row down
proc leyden::first_strap {rows net} {
    foreach row $rows {
        if {[dict exists $row straps $net]} {
            return [lindex [dict get $row straps $net] 0]
        }
    }
    error "leyden: no strap of $net"
}

# A block of MIM units of one capacitor, without dummies: count units of
# the given side in rows of columns, top left corner at x0 y1 (grid steps),
# on one met3 bottom plate under one met4 top-plate sheet. Returns the box
# of the units in grid steps.
proc leyden::mim_block {count unit columns x0 y1} {
    set columns [expr {min($columns, $count)}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set space [rule_grid capm.2a]
    set inset [expr {[rule_grid capm.4] - [rule_grid via3.4]}]
    set box [list $x0 [expr {$y1 - $rows * $unit - ($rows - 1) * $space}] \
        [expr {$x0 + $columns * $unit + ($columns - 1) * $space}] $y1]

    # Plate, units and their contacts, then the sheet
    paint_rect m3 {*}[grow $box [rule_grid capm.3]]
    for {set k 0} {$k < $count} {incr k} {
        set xa [expr {$x0 + ($k % $columns) * ($unit + $space)}]
        set yb [expr {$y1 - ($k / $columns) * ($unit + $space)}]
        set unit_box [list $xa [expr {$yb - $unit}] [expr {$xa + $unit}] $yb]
        paint_rect mimcap {*}$unit_box
        paint_rect mimcc {*}[grow $unit_box -$inset]
    }
    paint_rect m4 {*}$box
    return $box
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

# Stack from a met2 strap to met4 at x y (grid steps): via2 and via3 on
# pads that meet the met2 and met3 enclosure and area rules
proc leyden::via_stack {x y} {
    set v2 [contact_size via2]
    set v3 [contact_size via3]
    set m2_pad [expr {[rule_grid via2.1a] / 2 + [rule_grid via2.4a]}]
    set m3_pad [area_pad m3.6]
    paint_rect m2 [expr {$x - $m2_pad}] [expr {$y - $v2 / 2}] [expr {$x + $m2_pad}] [expr {$y - $v2 / 2 + $v2}]
    paint_rect via2 [expr {$x - $v2 / 2}] [expr {$y - $v2 / 2}] [expr {$x - $v2 / 2 + $v2}] [expr {$y - $v2 / 2 + $v2}]
    paint_rect m3 [expr {$x - $m3_pad}] [expr {$y - $m3_pad}] [expr {$x + $m3_pad}] [expr {$y + $m3_pad}]
    paint_rect via3 [expr {$x - $v3 / 2}] [expr {$y - $v3 / 2}] [expr {$x - $v3 / 2 + $v3}] [expr {$y - $v3 / 2 + $v3}]
}
