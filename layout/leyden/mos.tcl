# Generator mos

# One nfet_01v8 or pfet_01v8 of nf fingers with shared diffusion. Gates
# run vertically; the source strap lies below the diffusion, the drain
# strap above it, and the gate contact row above the drain strap. A device
# too tall for the ring round its box to reach its middle gets tap strips
# between finger groups. Returns a dict with bbox (diffusion, poly and
# metal), well (pfet only), diff, strips (tap strip boxes) and pins D, G
# and S, each a met1 box in um.
proc leyden::mos {args} {
    set spec [dict create \
        type   {enum nfet {nfet pfet}} \
        w      [list um {} [device nfet w]] \
        l      [list um 0.15 [device nfet l]] \
        nf     {int 1 {1 100}} \
        origin {point {0 0} {}} \
    ]
    set options [parse_options mos $spec $args]
    dict with options {}
    set W [steps $w]
    set L [steps $l]

    # Rules in grid steps
    foreach name {licon.1 licon.11 licon.5c licon.7 licon.8 licon.8a li.3 li.5 m1.2 m1.4 m1.5 poly.7 poly.8 difftap.3 difftap.8 nwell.1} {
        set r($name) [rule_grid $name]
    }
    set cut $r(licon.1)
    set bar [expr {$cut + 2 * $r(m1.4)}]

    set cy0 $r(licon.5c)
    set cy1 [expr {$W - $r(licon.5c)}]
    set li_bottom [expr {$cy0 - $r(li.5)}]
    set li_top [expr {$cy1 + $r(li.5)}]
    set m1_bottom [expr {$cy0 - $r(m1.5)}]
    set m1_top [expr {$cy1 + $r(m1.5)}]

    # Straps
    set drain0 [expr {max($li_top + $r(li.3), $m1_top + $r(m1.2))}]
    set drain1 [expr {$drain0 + $bar}]
    set source1 [expr {min($li_bottom - $r(li.3), $m1_bottom - $r(m1.2))}]
    set source0 [expr {$source1 - $bar}]

    # Gate row; the bar is wide enough for the li and met1 minimum areas
    set row0 [expr {max($drain1 + $r(li.3), $drain1 + $r(m1.2) + $r(m1.4))}]
    set row1 [expr {$row0 + $cut}]
    set poly1 [expr {$row1 + $r(licon.8)}]

    # Diffusion and gates
    set ext [expr {max($r(licon.11) + $cut + $r(licon.5c), $r(poly.7))}]
    set pitch [expr {$L + 2 * $r(licon.11) + $cut}]
    set breaks [mos_breaks $W $nf $ext $pitch [expr {-$source0}] [expr {$poly1 - $W}]]

    # Contact columns, even ones sources; a tap strip splits the diffusion
    # at its column, which is drawn on each side of it
    set tap_width [expr {$cut + 2 * $r(licon.7)}]
    set columns {}
    set fingers {}
    set groups {}
    set strips {}
    set start 0
    set x0 [expr {$ext - $r(licon.11) - $cut}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [list $x0 [expr {$x0 + $cut}] [expr {$k % 2 ? "D" : "S"}]]
        if {$k in $breaks} {
            set end [expr {$x0 + $cut + $r(licon.5c)}]
            lappend groups [list $start $end]
            set sx [expr {$end + $r(difftap.3)}]
            lappend strips $sx
            set start [expr {$sx + $tap_width + $r(difftap.3)}]
            set x0 [expr {$start + $r(licon.5c)}]
            lappend columns [list $x0 [expr {$x0 + $cut}] [expr {$k % 2 ? "D" : "S"}]]
        }
        lappend fingers [expr {$x0 + $cut + $r(licon.11)}]
        set x0 [expr {$x0 + $pitch}]
    }
    set fingers [lrange $fingers 0 end-1]
    set xd [expr {[lindex $columns end 0] + $ext - $r(licon.11)}]
    lappend groups [list $start $xd]
    # Gate row; the bar is wide enough for the li and met1 minimum areas
    set span0 $ext
    set span1 [expr {$xd - $ext}]
    set metal_width [area_width m1.6 $bar]
    set min_bar [expr {$metal_width - 2 * $r(m1.5) + 2 * $r(licon.8a)}]
    if {$span1 - $span0 < $min_bar} {
        set centre [expr {($span0 + $span1) / 2}]
        set span0 [expr {$centre - $min_bar / 2}]
        set span1 [expr {$span0 + $min_bar}]
    }
    set poly0 [expr {$row0 - $r(licon.8)}]
    set poly1 [expr {$row1 + $r(licon.8)}]

    # Place the bounding box at the origin
    set bbox [list [expr {min(0, $span0)}] $source0 [expr {max($xd, $span1)}] $poly1]
    set dx [expr {[steps [lindex $origin 0]] - [lindex $bbox 0]}]
    set dy [expr {[steps [lindex $origin 1]] - [lindex $bbox 1]}]

    set diff [device $type diff]
    set contact [device $type contact]
    pushbox
    set saved_snap [snap]
    snap internal

    # Draw the diffusion, the tap strips and the gate fingers
    foreach group $groups {
        lassign $group g0 g1
        paint_rect $diff [expr {$dx + $g0}] $dy [expr {$dx + $g1}] [expr {$dy + $W}]
    }
    set strip_boxes {}
    foreach sx $strips {
        set sx [expr {$dx + $sx}]
        set cx [expr {$sx + $r(licon.7)}]
        paint_rect [expr {$type eq "nfet" ? "psd" : "nsd"}] $sx $dy [expr {$sx + $tap_width}] [expr {$dy + $W}]
        paint_rect [expr {$type eq "nfet" ? "psc" : "nsc"}] $cx [expr {$dy + $cy0}] [expr {$cx + $cut}] [expr {$dy + $cy1}]
        paint_rect li $cx [expr {$dy + $li_bottom}] [expr {$cx + $cut}] [expr {$dy + $li_top}]
        lappend strip_boxes [box_um [list $sx $dy [expr {$sx + $tap_width}] [expr {$dy + $W}]]]
    }
    foreach fx $fingers {
        set x0 [expr {$dx + $fx}]
        paint_rect poly $x0 [expr {$dy - $r(poly.8)}] [expr {$x0 + $L}] [expr {$dy + $poly0}]
    }

    # Source and drain columns
    foreach column $columns {
        lassign $column x0 x1 net
        set x0 [expr {$x0 + $dx}]
        set x1 [expr {$x1 + $dx}]
        paint_rect $contact $x0 [expr {$dy + $cy0}] $x1 [expr {$dy + $cy1}]
        paint_rect mcon $x0 [expr {$dy + $cy0}] $x1 [expr {$dy + $cy1}]
        if {$net eq "S"} {
            paint_rect li $x0 [expr {$dy + $source0}] $x1 [expr {$dy + $li_top}]
            paint_rect m1 [expr {$x0 - $r(m1.4)}] [expr {$dy + $source0}] [expr {$x1 + $r(m1.4)}] [expr {$dy + $m1_top}]
        } else {
            paint_rect li $x0 [expr {$dy + $li_bottom}] $x1 [expr {$dy + $drain1}]
            paint_rect m1 [expr {$x0 - $r(m1.4)}] [expr {$dy + $m1_bottom}] [expr {$x1 + $r(m1.4)}] [expr {$dy + $drain1}]
        }
    }

    # Strap bars on li and met1
    set pins [dict create]
    foreach {name y0} [list S $source0 D $drain0] {
        set ends [lmap column $columns {expr {[lindex $column 2] eq $name ? [lindex $column 0] : [continue]}}]
        set x0 [expr {$dx + [lindex $ends 0]}]
        set x1 [expr {$dx + [lindex $ends end] + $cut}]
        set y0 [expr {$dy + $y0}]
        set y1 [expr {$y0 + $bar}]
        paint_rect li $x0 $y0 $x1 $y1
        paint_rect mcon $x0 [expr {$y0 + $r(m1.4)}] $x1 [expr {$y1 - $r(m1.4)}]
        set metal [list [expr {$x0 - $r(m1.5)}] $y0 [expr {$x1 + $r(m1.5)}] $y1]
        paint_rect m1 {*}$metal
        dict set pins $name [box_um $metal]
    }

    # Gate bar with its contact row
    set x0 [expr {$dx + $span0}]
    set x1 [expr {$dx + $span1}]
    paint_rect poly $x0 [expr {$dy + $poly0}] $x1 [expr {$dy + $poly1}]
    paint_rect pc [expr {$x0 + $r(licon.8a)}] [expr {$dy + $row0}] [expr {$x1 - $r(licon.8a)}] [expr {$dy + $row1}]
    paint_rect li $x0 [expr {$dy + $row0}] $x1 [expr {$dy + $row1}]
    paint_rect mcon [expr {$x0 + $r(licon.8a)}] [expr {$dy + $row0}] [expr {$x1 - $r(licon.8a)}] [expr {$dy + $row1}]
    set metal [list [expr {$x0 + $r(licon.8a) - $r(m1.5)}] [expr {$dy + $row0 - $r(m1.4)}] \
                    [expr {$x1 - $r(licon.8a) + $r(m1.5)}] [expr {$dy + $row1 + $r(m1.4)}]]
    paint_rect m1 {*}$metal
    dict set pins G [box_um $metal]

    # Draw the pfet's own nwell
    set result [dict create type $type nf $nf]
    if {$type eq "pfet"} {
        set well [grow [list 0 0 $xd $W] $r(difftap.8)]
        lassign $well x0 y0 x1 y1
        set grow_x [expr {max(0, ($r(nwell.1) - ($x1 - $x0) + 1) / 2)}]
        set grow_y [expr {max(0, ($r(nwell.1) - ($y1 - $y0) + 1) / 2)}]
        set well [list [expr {$x0 - $grow_x + $dx}] [expr {$y0 - $grow_y + $dy}] \
                       [expr {$x1 + $grow_x + $dx}] [expr {$y1 + $grow_y + $dy}]]
        paint_rect nwell {*}$well
        dict set result well [box_um $well]
    }
    snap $saved_snap
    popbox

    lassign $bbox x0 y0 x1 y1
    dict set result bbox [box_um [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]]
    dict set result diff [box_um [list $dx $dy [expr {$dx + $xd}] [expr {$dy + $W}]]]
    dict set result pins $pins
    dict set result strips $strip_boxes
    return $result
}

# Columns of a mos where the diffusion breaks for a tap strip. The ring
# round the device's box may have its contacts up to ring_reach from it;
# the insets are the box's reach below and above the diffusion. Where the
# ring's top and bottom cannot reach the middle of the diffusion, every
# column must lie within tap_reach of the ring's sides or of a strip, and
# each strip goes at the farthest column that still reaches the first
# column out of reach.
proc leyden::mos_breaks {W nf ext pitch below above} {
    set reach [tap_reach]
    set ring [ring_reach]
    if {$W + $below + $above + 2 * $ring <= 2 * $reach} {
        return {}
    }
    set cut [rule_grid licon.1]
    set margin [rule_grid licon.11]
    set to_contact [expr {$cut + [rule_grid licon.5c] + [rule_grid difftap.3] + [rule_grid licon.7]}]
    set extra [expr {2 * $to_contact}]
    set first [expr {$ext - $margin - $cut}]
    set xs [lmap k [range [expr {$nf + 1}]] {expr {$first + $k * $pitch}}]
    set right [expr {[lindex $xs end] + $ext - $margin + $ring}]
    set left [expr {-$ring}]
    set breaks {}
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [lindex $xs $i]
        set covered [expr {$x + $cut + $margin - $left <= $reach || $right - ($x - $margin) <= $reach}]
        foreach sx $strips {
            if {($sx <= $x && $x + $margin - $sx <= $reach) || ($sx > $x && $sx - ($x - $margin) <= $reach)} {
                set covered 1
            }
        }
        if {$covered} {
            continue
        }
        set best -1
        for {set j [expr {max($i, 1)}]} {$j < $nf} {incr j} {
            if {[lindex $xs $j] + $to_contact - ($x - $margin) <= $reach} {
                set best $j
            }
        }
        if {$best < 0} {
            error "leyden: no column of the device lets a tap strip reach its column $i"
        }
        lappend breaks $best
        lappend strips [expr {[lindex $xs $best] + $to_contact}]
        set xs [concat [lrange $xs 0 $best] [lmap v [lrange $xs [expr {$best + 1}] end] {expr {$v + $extra}}]]
        set right [expr {$right + $extra}]
    }
    return [lsort -integer -unique $breaks]
}
