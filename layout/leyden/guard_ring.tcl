# Generator guard_ring

# A closed tap ring around a box: p-tap in the substrate (kind p) or
# n-tap in an nwell (kind n), contacted on all four sides and strapped on
# li1 and met1. The tap's inner edge lies -space from the box, and the
# contacts lie in the middle of a narrow ring and near the inner edge of a
# wide one, so that they stay within ring_reach of the box. Returns a dict
# with bbox (tap, or nwell for kind n), inner (the tap's inner edge) and
# pins B, the bottom side's met1 in um.
proc leyden::guard_ring {args} {
    variable grid_um
    set spec [dict create \
        kind  {enum p {p n}} \
        box   {box {} {}} \
        space [list um [rule difftap.3] [list 0.27 [format %g [expr {[ring_reach] * $grid_um - [rule licon.7]}]]]] \
        width {um 0.23 {0.23 10}} \
    ]
    set options [parse_options guard_ring $spec $args]
    dict with options {}
    set inner [grow [lmap value $box {steps $value}] [steps $space]]
    set tw [steps $width]

    foreach name {licon.1 licon.2 licon.7 ct.2 m1.5 difftap.10} {
        set r($name) [rule_grid $name]
    }
    set cut $r(licon.1)
    set gap [expr {max($r(licon.2), $r(ct.2))}]
    set side [expr {$tw - $cut - min(($tw - $cut) / 2, $r(licon.7))}]
    set end [expr {max($side, $r(licon.7), $r(m1.5))}]

    # Side strips; the least space and width leave room for contacts on every side
    lassign $inner x0 y0 x1 y1
    set outer [grow $inner $tw]
    lassign $outer X0 Y0 X1 Y1
    set v0 [expr {$Y0 + $side + $cut + $gap}]
    set v1 [expr {$Y1 - $side - $cut - $gap}]

    if {$kind eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    pushbox
    set saved_snap [snap]
    snap internal

    # Draw the four sides
    set sides [list \
        [list $X0 $Y0 $X1 $y0] \
        [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] \
        [list $x1 $y0 $X1 $y1] \
    ]
    foreach rect $sides {
        foreach layer [list $tap li m1] {
            paint_rect $layer {*}$rect
        }
    }

    # Contact strips, kept apart at the corners
    set strips [list \
        [list [expr {$X0 + $end}] [expr {$Y0 + $side}] [expr {$X1 - $end}] [expr {$Y0 + $side + $cut}]] \
        [list [expr {$X0 + $end}] [expr {$Y1 - $side - $cut}] [expr {$X1 - $end}] [expr {$Y1 - $side}]] \
        [list [expr {$X0 + $side}] $v0 [expr {$X0 + $side + $cut}] $v1] \
        [list [expr {$X1 - $side - $cut}] $v0 [expr {$X1 - $side}] $v1] \
    ]
    foreach rect $strips {
        paint_rect $contact {*}$rect
        paint_rect mcon {*}$rect
    }

    # Draw the nwell around an n-tap ring
    set bbox $outer
    if {$kind eq "n"} {
        set bbox [grow $outer $r(difftap.10)]
        paint_rect nwell {*}$bbox
    }
    snap $saved_snap
    popbox

    return [dict create kind $kind bbox [box_um $bbox] inner [box_um $inner] \
        pins [dict create B [box_um [lindex $sides 0]]]]
}
