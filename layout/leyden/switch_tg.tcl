# Generator switch_tg

# A transmission gate between A and Z: an nfet driven by CK and a pfet
# driven by CKB, the output of an inverter of CK drawn beside it. The pfets
# sit in an n-tap ring tied to vdd, the nfets in a p-tap ring tied to vss,
# and the rows are joined by met3 spines on their right.
#
# Returns a dict: bbox, pins A, Z, CK, vdd and vss on met2, straps (net ->
# met2 boxes, top row first) and strips.
proc leyden::switch_tg {args} {
    set spec [dict create \
        wn     [list um 1.0 [device nfet w]] \
        wp     [list um 2.0 [device pfet w]] \
        l      [list um 0.15 [device nfet l]] \
        nf     {int 1 {1 50}} \
        wni    [list um 0.42 [device nfet w]] \
        wpi    [list um 0.84 [device pfet w]] \
        origin {point {0 0} {}} \
    ]
    set options [parse_options switch_tg $spec $args]
    dict with options {}

    set L [steps $l]
    set Lmin [rule_grid poly.1a]
    set width [steps 0.29]

    # Rows from the top: switch pfet, inverter pfet, inverter nfet, switch nfet
    set rows [list \
        [switch_row pfet [steps $wp] $L $nf A Z CKB] \
        [inverter_row pfet [steps $wpi] $Lmin vdd] \
        [inverter_row nfet [steps $wni] $Lmin vss] \
        [switch_row nfet [steps $wn] $L $nf A Z CK] \
    ]
    set gap [ring_gap $width]
    lset rows 1 [dict merge [lindex $rows 1] [dict create space $gap]]

    set drawn [draw_rows $rows [lmap v $origin {steps $v}] {A Z CK CKB vdd vss}]
    set placed [dict get $drawn rows]

    # Rings around the pfet rows and the nfet rows, each tied to its supply
    set bbox [dict get $drawn bbox]
    foreach kind {n p} group [list [lrange $placed 0 1] [lrange $placed 2 3]] supply {vdd vss} {
        set ring [ring_around $kind $group $width]
        tie_ring $ring $group $supply
        set bbox [union $bbox [dict get $ring bbox]]
    }

    set pins [dict create]
    foreach net {A Z CK vdd vss} {
        dict set pins $net [dict get $drawn pins $net]
    }
    return [dict create bbox $bbox pins $pins straps [dict get $drawn straps] strips [dict get $drawn strips]]
}

# Row of a switch device: nf fingers between columns alternating from a
# to b; a runs to a strap below the row, b and the gate above it
proc leyden::switch_row {type w l nf a b gate} {
    set columns [list $a $a]
    set fingers [list [list dummy $l]]
    set net $a
    for {set k 0} {$k < $nf} {incr k} {
        set net [expr {$net eq $a ? $b : $a}]
        lappend columns $net
        lappend fingers [list top $l]
    }
    lappend columns $net
    lappend fingers [list dummy $l]
    return [dict create type $type w $w columns $columns fingers $fingers \
        top [list $b $gate] bottom [list $a] gates [list top $gate]]
}

# Row of an inverter device from CK to CKB, its source on a supply
proc leyden::inverter_row {type w l supply {space 0}} {
    return [dict create type $type w $w columns [list $supply $supply CKB CKB] \
        fingers [list [list dummy $l] [list top $l] [list dummy $l]] \
        top {CKB CK} bottom [list $supply] gates {top CK} space $space]
}

# Room between two groups of rows in rings of the given width (grid
# steps) in the substrate, one of them an n-tap ring in its nwell: each
# ring's tap space and width, the nwell's enclosure of the n-tap and the
# nwell's space to the p-tap
proc leyden::ring_gap {width} {
    return [expr {2 * ([rule_grid difftap.3] + $width) + [rule_grid difftap.10] + [rule_grid difftap.11]}]
}

# Guard ring around a group of placed rows (bboxes in grid steps)
proc leyden::ring_around {kind rows width} {
    set box [dict get [lindex $rows 0] bbox]
    foreach row [lrange $rows 1 end] {
        set box [union $box [dict get $row bbox]]
    }
    return [guard_ring -kind $kind -box [box_um $box] -width [um $width]]
}

# Tie a ring to a supply: run the supply's first strap in the group out
# over the ring's left side and drop a via1 onto its met1
proc leyden::tie_ring {ring rows supply} {
    set v1 [contact_size via1]
    set m2_over_v1 [expr {[rule_grid m2.5] - [rule_grid m2.4]}]
    foreach row $rows {
        if {![dict exists $row straps $supply]} {
            continue
        }
        lassign [lindex [dict get $row straps $supply] 0] x0 y0 x1 y1
        lassign [lmap v [dict get $ring bbox] {steps $v}] rx0
        if {[dict get $ring kind] eq "n"} {
            set rx0 [expr {$rx0 + [rule_grid difftap.10]}]
        }
        lassign [lmap v [dict get $ring inner] {steps $v}] ix0
        set vx [expr {($rx0 + $ix0 - $v1) / 2}]
        pushbox
        set saved_snap [snap]
        snap internal
        paint_rect m2 [expr {$vx - $m2_over_v1}] $y0 $x0 $y1
        paint_rect via1 $vx [expr {($y0 + $y1 - $v1) / 2}] [expr {$vx + $v1}] [expr {($y0 + $y1 - $v1) / 2 + $v1}]
        snap $saved_snap
        popbox
        return
    }
    error "leyden: no strap of $supply to tie the ring to"
}
