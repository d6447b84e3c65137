# Generator switch_tg

# A transmission gate between A and Z: an nfet driven by CK and a pfet
# driven by CKB, the output of an inverter of CK drawn beside it. The pfets
# sit in an n-tap ring tied to vdd, the nfets in a p-tap ring tied to vss.
# One gate is four rows joined by met3 spines on their right. A bank of
# count gates shares one inverter and is drawn as one pfet row over one
# nfet row, the inverter at the left and each gate's spines on its right.
#
# Returns a dict: bbox, pins on met2 (A, Z, CK, vdd and vss for one gate,
# A1 to An and Z1 to Zn in place of A and Z for a bank), straps (net ->
# met2 boxes, top row first), spines (net -> met3 box), rings (n and p ->
# the bbox of each ring, the nwell's for n) and strips.
proc leyden::switch_tg {args} {
    set spec [dict create \
        wn     [list um 1.0 [device nfet w]] \
        wp     [list um 2.0 [device pfet w]] \
        l      [list um 0.15 [device nfet l]] \
        nf     {int 1 {1 50}} \
        wni    [list um 0.42 [device nfet w]] \
        wpi    [list um 0.84 [device pfet w]] \
        count  {int 1 {1 8}} \
        origin {point {0 0} {}} \
    ]
    set options [parse_options switch_tg $spec $args]
    dict with options {}
    if {$count > 1} {
        return [switch_bank [lmap v [list $wp $wn $l $wpi $wni] {steps $v}] $nf $count [lmap v $origin {steps $v}]]
    }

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
    set rings [dict create]
    foreach kind {n p} group [list [lrange $placed 0 1] [lrange $placed 2 3]] supply {vdd vss} {
        set ring [ring_around $kind $group $width]
        tie_ring $ring $group $supply
        set bbox [union $bbox [dict get $ring bbox]]
        dict set rings $kind [dict get $ring bbox]
    }

    set pins [dict create]
    foreach net {A Z CK vdd vss} {
        dict set pins $net [dict get $drawn pins $net]
    }
    set spines [dict create]
    dict for {net box} [dict get $drawn spines] {
        dict set spines $net [box_um $box]
    }
    return [dict create bbox $bbox pins $pins straps [dict get $drawn straps] spines $spines rings $rings \
        strips [dict get $drawn strips]]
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
proc leyden::inverter_row {type w l supply {space 0} {top {CKB CK}}} {
    return [dict create type $type w $w columns [list $supply $supply CKB CKB] \
        fingers [list [list dummy $l] [list top $l] [list dummy $l]] \
        top $top bottom [list $supply] gates {top CK} space $space]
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

# Bank of count gates sharing one inverter (lengths in grid steps): the
# inverter's devices and then each gate's, left to right in one pfet row
# over one nfet row, with the spines of each column's nets on its right.
# In the pfet row the straps nearest the diffusion hold CK and each Z and
# the next level CKB, in the nfet row CKB and each Z and then CK, so CKB
# and CK each run the length of their row on one level.
proc leyden::switch_bank {widths nf count origin} {
    lassign $widths wp wn L wpi wni
    lassign $origin ox oy
    set Lmin [rule_grid poly.1a]
    set width [steps 0.29]
    set columns [list [list \
        [inverter_row pfet $wpi $Lmin vdd 0 {CK CKB}] [inverter_row nfet $wni $Lmin vss] {CK CKB} {wpi wni}]]
    for {set k 1} {$k <= $count} {incr k} {
        lappend columns [list \
            [switch_row pfet $wp $L $nf A$k Z$k CKB] [switch_row nfet $wn $L $nf A$k Z$k CK] [list A$k Z$k] {wp wn}]
    }

    # Spines on met3, as draw_rows draws them
    set cut [contact_size via2]
    set side [expr {[rule_grid m3.4] - [rule_grid via2.4]}]
    set spine [expr {$cut + 2 * $side}]
    set pitch [expr {$spine + [rule_grid m3.2]}]
    set strap_over [expr {[rule_grid via2.4a] - [rule_grid via2.4]}]
    set past [expr {$side + $cut + $strap_over}]

    pushbox
    set saved_snap [snap]
    snap internal

    # Probe each device: its reach left and right of its origin, and above
    # its diffusion's top and below its bottom
    set extents {}
    foreach column $columns {
        foreach row [lrange $column 0 1] {
            lassign [dict get [probe {finger_row [dict merge $row {x 0 y 0}]}] bbox] bx0 by0 bx1 by1
            lappend extents [list [expr {-$bx0}] $bx1 [expr {$by1 - [dict get $row w]}] [expr {-$by0}]]
        }
    }

    # Rows: the nfet row's bottom at the origin, the pfet row a ring gap
    # above it, the diffusions of each row level at the top
    foreach index {0 1} {
        set above($index) 0
        set below($index) 0
        set widest($index) {}
        foreach column $columns extent [lmap {p n} $extents {list $p $n}] {
            set row [lindex $column $index]
            set w [dict get $row w]
            lassign [lindex $extent $index] - - up down
            set above($index) [expr {max($above($index), $up)}]
            set below($index) [expr {max($below($index), $w + $down)}]
            if {$widest($index) eq "" || $w > [lindex $widest($index) 0]} {
                set widest($index) [list $w [lindex $column 3 $index]]
            }
        }
    }
    set top(1) [expr {$oy + $below(1)}]
    set band(1) [list $oy [expr {$top(1) + $above(1)}]]
    set base [expr {[lindex $band(1) 1] + [ring_gap $width]}]
    set top(0) [expr {$base + $below(0)}]
    set band(0) [list $base [expr {$top(0) + $above(0)}]]

    # Refuse a device whose middle the ring's top and bottom do not reach,
    # counting to the ring's outer edges
    set reach [tap_reach]
    set ring_out [expr {[rule_grid difftap.3] + $width}]
    foreach index {0 1} {
        lassign $widest($index) w option
        lassign $band($index) y0 y1
        set span [expr {$y1 - $y0 + 2 * $ring_out}]
        if {$span > 2 * $reach} {
            snap $saved_snap
            popbox
            set limit [format %g [um [expr {2 * $reach - ($span - $w)}]]]
            error "switch_tg: option -$option: [format %g [um $w]] um is too wide for a bank (-count $count), whose rings reach the middle of a diffusion up to $limit um wide"
        }
    }

    # Columns left to right, each followed by its two spines
    set x $ox
    set placed {}
    set spines {}
    foreach column $columns extent [lmap {p n} $extents {list $p $n}] {
        lassign $extent ep en
        set span [expr {max([lindex $ep 0] + [lindex $ep 1], [lindex $en 0] + [lindex $en 1])}]
        set devices {}
        foreach index {0 1} e [list $ep $en] {
            set row [lindex $column $index]
            set at [dict create x [expr {$x + [lindex $e 0]}] y [expr {$top($index) - [dict get $row w]}]]
            lappend devices [finger_row [dict merge $row $at]]
        }
        lappend placed $devices
        set edge [expr {$x + $span}]
        foreach net [lindex $column 2] k {0 1} {
            lappend spines $net [expr {$edge + $k * $pitch}] $devices
        }
        set x [expr {$edge + $pitch + $past + [rule_grid m2.2]}]
    }

    # Straps of each row, top row first; a net on several devices of a
    # row is one strap along it, since their levels match
    set straps [dict create]
    foreach index {0 1} {
        set found [dict create]
        foreach devices $placed {
            dict for {net boxes} [dict get [lindex $devices $index] straps] {
                dict lappend found $net {*}$boxes
            }
        }
        dict for {net boxes} $found {
            set box [lindex $boxes 0]
            foreach other [lrange $boxes 1 end] {
                set box [union $box $other]
            }
            dict lappend straps $net $box
        }
    }

    # Spines, with a via2 on every strap of their net in their column, run
    # out to the via
    set spine_boxes [dict create]
    foreach {net sx devices} $spines {
        set ys {}
        set boxes [dict get $straps $net]
        foreach device $devices {
            if {![dict exists $device straps $net]} {
                continue
            }
            foreach strap [dict get $device straps $net] {
                set y0 [lindex $strap 1]
                lappend ys $y0
                set which [lsearch -index 1 $boxes $y0]
                lset boxes $which 2 [expr {max([lindex $boxes $which 2], $sx + $past)}]
                paint_rect via2 [expr {$sx + $side}] $y0 [expr {$sx + $side + $cut}] [expr {$y0 + $cut}]
            }
        }
        dict set straps $net $boxes
        set box [list $sx [expr {[tcl::mathfunc::min {*}$ys] - $side}] \
            [expr {$sx + $spine}] [expr {[tcl::mathfunc::max {*}$ys] + $cut + $side}]]
        paint_rect m3 {*}$box
        dict set spine_boxes $net $box
    }
    dict for {net boxes} $straps {
        foreach box $boxes {
            paint_rect m2 {*}$box
        }
    }

    # Rings around the rows, each tied to its supply on the inverter's strap
    set last [lindex $placed end]
    set right [tcl::mathfunc::max {*}[lmap device $last {lindex [dict get $device bbox] 2}]]
    set bbox [list $ox $oy $right [lindex $band(0) 1]]
    set rings [dict create]
    foreach kind {n p} index {0 1} supply {vdd vss} {
        lassign $band($index) y0 y1
        set ring [ring_around $kind [list [dict create bbox [list $ox $y0 $right $y1]]] $width]
        tie_ring $ring [list [lindex $placed 0 $index]] $supply
        set bbox [union $bbox [lmap v [dict get $ring bbox] {steps $v}]]
        dict set rings $kind [dict get $ring bbox]
    }
    dict for {net box} $spine_boxes {
        set bbox [union $bbox $box]
    }
    dict for {net boxes} $straps {
        foreach box $boxes {
            set bbox [union $bbox $box]
        }
    }
    snap $saved_snap
    popbox

    # Pins at the left end of each net's first strap
    set v1 [contact_size via1]
    set pins [dict create]
    set nets [list CK vdd vss]
    for {set k 1} {$k <= $count} {incr k} {
        lappend nets A$k Z$k
    }
    foreach net $nets {
        lassign [lindex [dict get $straps $net] 0] x0 y0 x1 y1
        dict set pins $net [box_um [list $x0 $y0 [expr {$x0 + $v1}] $y1]]
    }
    dict for {net boxes} $straps {
        dict set straps $net [lmap box $boxes {box_um $box}]
    }
    dict for {net box} $spine_boxes {
        dict set spine_boxes $net [box_um $box]
    }
    # The rings reach every diffusion of a bank, so it has no tap strips
    return [dict create bbox [box_um $bbox] pins $pins straps $straps spines $spine_boxes rings $rings strips {}]
}
