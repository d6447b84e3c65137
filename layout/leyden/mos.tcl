# Generator mos

# One nfet_01v8 or pfet_01v8 of nf fingers with shared diffusion. Gates
# run vertically; the source strap lies below the diffusion, the drain
# strap above it, and the gate contact row above the drain strap. Returns
# a dict with bbox (diffusion, poly and metal), well (pfet only), diff and
# pins D, G and S, each a met1 box in um.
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
    foreach name {licon.1 licon.11 licon.5c licon.8 licon.8a li.3 li.5 m1.2 m1.4 m1.5 poly.7 poly.8 difftap.8 nwell.1} {
        set r($name) [rule_grid $name]
    }
    set cut $r(licon.1)
    set bar [expr {$cut + 2 * $r(m1.4)}]

    # Diffusion and gates
    set ext [expr {max($r(licon.11) + $cut + $r(licon.5c), $r(poly.7))}]
    set pitch [expr {$L + 2 * $r(licon.11) + $cut}]
    set xd [expr {2 * $ext + $nf * $L + ($nf - 1) * (2 * $r(licon.11) + $cut)}]

    # Contact columns; even columns are sources
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x0 [expr {$ext - $r(licon.11) - $cut + $k * $pitch}]
        lappend columns [list $x0 [expr {$x0 + $cut}]]
    }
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

    # Draw the diffusion and the gate fingers
    paint_rect $diff [expr {$dx}] [expr {$dy}] [expr {$dx + $xd}] [expr {$dy + $W}]
    for {set k 0} {$k < $nf} {incr k} {
        set x0 [expr {$dx + $ext + $k * $pitch}]
        paint_rect poly $x0 [expr {$dy - $r(poly.8)}] [expr {$x0 + $L}] [expr {$dy + $poly0}]
    }

    # Source and drain columns
    set index 0
    foreach column $columns {
        lassign $column x0 x1
        set x0 [expr {$x0 + $dx}]
        set x1 [expr {$x1 + $dx}]
        paint_rect $contact $x0 [expr {$dy + $cy0}] $x1 [expr {$dy + $cy1}]
        paint_rect mcon $x0 [expr {$dy + $cy0}] $x1 [expr {$dy + $cy1}]
        if {$index % 2 == 0} {
            paint_rect li $x0 [expr {$dy + $source0}] $x1 [expr {$dy + $li_top}]
            paint_rect m1 [expr {$x0 - $r(m1.4)}] [expr {$dy + $source0}] [expr {$x1 + $r(m1.4)}] [expr {$dy + $m1_top}]
        } else {
            paint_rect li $x0 [expr {$dy + $li_bottom}] $x1 [expr {$dy + $drain1}]
            paint_rect m1 [expr {$x0 - $r(m1.4)}] [expr {$dy + $m1_bottom}] [expr {$x1 + $r(m1.4)}] [expr {$dy + $drain1}]
        }
        incr index
    }

    # Strap bars on li and met1
    set pins [dict create]
    foreach {name first y0} [list S 0 $source0 D 1 $drain0] {
        set x0 [expr {$dx + [lindex $columns $first 0]}]
        set last [expr {$first + 2 * (($nf - $first) / 2)}]
        set x1 [expr {$dx + [lindex $columns $last 1]}]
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
    return $result
}
