# Composition helpers

namespace eval leyden {
    # Metals a wire can run on, with their width and area rules
    variable metals [dict create \
        m1 {width m1.1 area m1.6} \
        m2 {width m2.1 area m2.6} \
        m3 {width m3.1 area m3.6} \
        m4 {width m4.1 area m4.4a} \
    ]
}

# Draw a generator's result beside a box. The call is a generator with its
# options and without -origin; it is drawn once with every layer locked to
# learn its bbox, and then at the origin that puts that bbox on the given
# side of the box, at the given spacing and alignment. Returns the
# generator's dict, with the origin it was drawn at added in um.
proc leyden::place {call args} {
    set spec [dict create \
        beside {box {} {}} \
        side   {enum right {right above left below}} \
        space  {um 0 {0 1000}} \
        align  {enum middle {bottom middle top left right}} \
    ]
    set options [parse_options place $spec $args]
    dict with options {}
    set across [expr {$side in {right left} ? {bottom middle top} : {left middle right}}]
    if {$align ni $across} {
        error "place: option -align: '$align' does not go with -side $side (one of [join $across {, }])"
    }
    if {[catch {llength $call} length] || $length == 0} {
        error "place: the call '$call' is not a command"
    }

    # Probe the result's bbox with every layer locked
    set probed [uplevel 1 [list leyden::probe [linsert $call end -origin {0 0}]]]
    if {[catch {lmap value [dict get $probed bbox] {steps $value}} bbox] || [llength $bbox] != 4} {
        error "place: the call '$call' returned no bbox"
    }
    lassign $bbox px0 py0 px1 py1
    set width [expr {$px1 - $px0}]
    set height [expr {$py1 - $py0}]

    # Lower left corner of the placed bbox; a middle rounds down to the grid
    lassign [lmap value $beside {steps $value}] rx0 ry0 rx1 ry1
    set gap [steps $space]
    switch -- $side {
        right { set x [expr {$rx1 + $gap}] }
        left  { set x [expr {$rx0 - $gap - $width}] }
        above { set y [expr {$ry1 + $gap}] }
        below { set y [expr {$ry0 - $gap - $height}] }
    }
    switch -- $align {
        bottom { set y $ry0 }
        top    { set y [expr {$ry1 - $height}] }
        left   { set x $rx0 }
        right  { set x [expr {$rx1 - $width}] }
        middle {
            if {$side in {right left}} {
                set y [expr {$ry0 + ($ry1 - $ry0 - $height) / 2}]
            } else {
                set x [expr {$rx0 + ($rx1 - $rx0 - $width) / 2}]
            }
        }
    }

    set origin [list [expr {$x - $px0}] [expr {$y - $py0}]]
    set result [uplevel 1 [linsert $call end -origin [lmap value $origin {um $value}]]]

    # A generator whose drawing does not move with -origin is caught here,
    # after it has drawn
    set wanted [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    if {[lmap value [dict get $result bbox] {steps $value}] ne $wanted} {
        error "place: [lindex $call 0] drew its bbox at [dict get $result bbox], not at [box_um $wanted]"
    }
    dict set result origin [box_um $origin]
    return $result
}

# Run a wire on one metal between two ends, each a pin box or a point,
# straight or with one bend, with a via stack at an end whose layer differs
# from the wire's. The wire meets a box at its centre, and the via pad on
# a box's own metal grows along x (the straps and bars that the generators
# return as pins) or y only, so that it stays clear of the metal beside
# the pin. Returns the bbox and the boxes drawn on each layer (boxes,
# layer -> list), in um.
proc leyden::wire {args} {
    variable metals
    variable grid_um
    set layers [dict keys $metals]
    set spec [dict create \
        from       {end {} {}} \
        to         {end {} {}} \
        layer      [list enum {} $layers] \
        from_layer [list enum m1 $layers] \
        to_layer   [list enum m1 $layers] \
        width      {um 0.14 {0.14 100}} \
        bend       {enum hv {hv vh}} \
        along      {enum x {x y}} \
    ]
    set options [parse_options wire $spec $args]
    dict with options {}

    # A box end names its layer; a point end defaults to the wire's
    foreach end {from to} {
        if {![dict exists $args -${end}_layer]} {
            if {[llength [set $end]] == 4} {
                error "wire: option -${end}_layer is required with a box (one of [join $layers {, }])"
            }
            set ${end}_layer $layer
        }
    }
    set rule [dict get $metals $layer width]
    if {![dict exists $args -width]} {
        set width [rule $rule]
    } elseif {$width < [rule $rule] - 1e-9} {
        error "wire: option -width: $width is below the least width of $layer ([rule $rule] um, rule $rule)"
    }

    # Each end's point; the pad on a box's own metal grows along one axis
    set points {}
    set axes {}
    foreach end [list $from $to] {
        set values [lmap value $end {steps $value}]
        if {[llength $values] == 2} {
            lappend points $values
            lappend axes {}
        } else {
            lassign $values x0 y0 x1 y1
            lappend points [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            lappend axes $along
        }
    }
    lassign $points a b
    lassign $a ax ay
    lassign $b bx by
    set corner [expr {$bend eq "hv" ? [list $bx $ay] : [list $ax $by]}]

    set W [steps $width]
    set half [expr {$W / 2}]
    set short [expr {$W * (abs($bx - $ax) + abs($by - $ay) + $W) * $grid_um ** 2 < [rule [dict get $metals $layer area]] - 1e-9}]

    pushbox
    set saved_snap [snap]
    snap internal
    set boxes [dict create]

    # Draw the wire, one segment or two
    set segments [list [list $a $corner] [list $corner $b]]
    if {$a eq $corner || $corner eq $b} {
        set segments [list [list $a $b]]
    }
    foreach segment $segments {
        lassign $segment p q
        lassign $p px py
        lassign $q qx qy
        set box [list [expr {min($px, $qx) - $half}] [expr {min($py, $qy) - $half}] \
            [expr {max($px, $qx) - $half + $W}] [expr {max($py, $qy) - $half + $W}]]
        paint_rect $layer {*}$box
        dict lappend boxes $layer [box_um $box]
    }

    # Via stacks at the ends
    foreach point $points end_layer [list $from_layer $to_layer] axis $axes {
        if {$end_layer ne $layer} {
            set boxes [via_column $point $end_layer $layer $axis $short $boxes]
        }
    }
    snap $saved_snap
    popbox

    set bbox {}
    dict for {name list} $boxes {
        foreach box $list {
            set bbox [expr {$bbox eq "" ? $box : [union $bbox $box]}]
        }
    }
    return [dict create bbox $bbox boxes $boxes]
}

# Via stack at a point (grid steps) from an end's layer to the wire's,
# added to boxes (layer -> list in um). The end's metal gets a pad along
# the given axis at a box, or a square pad of at least the area rule at a
# point; the metals between get square pads of at least the area rule, and
# the wire's metal gets a square pad, of the area rule too if the wire
# alone is short of it.
proc leyden::via_column {point end_layer layer axis short boxes} {
    variable metals
    set layers [dict keys $metals]
    lassign $point x y
    set end [lsearch $layers $end_layer]
    set wire [lsearch $layers $layer]
    set low [expr {min($end, $wire)}]
    set high [expr {max($end, $wire)}]

    # Half the side of each metal's pad: the contact and its enclosure, and
    # across the axis of the end's own pad only what every side needs
    for {set k $low} {$k <= $high} {incr k} {
        set reach($k) 0
        set across($k) 0
    }
    for {set k $low} {$k < $high} {incr k} {
        set via via[expr {$k + 1}]
        set size [contact_size $via]
        lassign [via_over $via] below above around
        set reach($k) [expr {max($reach($k), $size / 2 + $below)}]
        set reach([expr {$k + 1}]) [expr {max($reach([expr {$k + 1}]), $size / 2 + $above)}]
        set across($k) [expr {max($across($k), $size / 2)}]
        set across([expr {$k + 1}]) [expr {max($across([expr {$k + 1}]), $size / 2 + $around)}]
        set cut($k) $size
    }

    # Pads, then the contacts over them
    for {set k $low} {$k <= $high} {incr k} {
        set metal [lindex $layers $k]
        set pad [area_pad [dict get $metals $metal area]]
        set side $reach($k)
        if {$k == $end && $axis ne ""} {
            set box [list [expr {$x - $side}] [expr {$y - $across($k)}] [expr {$x + $side}] [expr {$y + $across($k)}]]
            if {$axis eq "y"} {
                set box [list [expr {$x - $across($k)}] [expr {$y - $side}] [expr {$x + $across($k)}] [expr {$y + $side}]]
            }
        } else {
            if {$k != $wire || $short} {
                set side [expr {max($side, $pad)}]
            }
            set box [list [expr {$x - $side}] [expr {$y - $side}] [expr {$x + $side}] [expr {$y + $side}]]
        }
        paint_rect $metal {*}$box
        dict lappend boxes $metal [box_um $box]
    }
    for {set k $low} {$k < $high} {incr k} {
        set via via[expr {$k + 1}]
        set box [list [expr {$x - $cut($k) / 2}] [expr {$y - $cut($k) / 2}] [expr {$x + $cut($k) / 2}] [expr {$y + $cut($k) / 2}]]
        paint_rect $via {*}$box
        dict lappend boxes $via [box_um $box]
    }
    return $boxes
}
