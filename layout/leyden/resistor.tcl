# Generator resistor

# Segments of sky130_fd_pr__res_xhigh_po side by side, joined in series by
# li1 between their contact heads, top and bottom in turn, with a dummy
# segment of the same size at each end whose heads are tied to the ring,
# all inside a p-tap ring. -l is the length that the kit measures and
# models, between the inner edges of the two contact slots; the drawn
# body is 0.16 um shorter. Pin A is the first segment's bottom head and B
# the last segment's free head, both met1 pads over the head; the ring's
# pin is sub. Returns a dict with bbox (the ring), array (the heads and
# bodies), segments (body boxes in series order), dummies (their bodies)
# and pins A, B and sub, all in um.
proc leyden::resistor {args} {
    set spec [dict create \
        w        [list choice {} [device xhigh_po w]] \
        l        [list um {} [device xhigh_po l]] \
        segments {int 1 {1 50}} \
        origin   {point {0 0} {}} \
    ]
    set options [parse_options resistor $spec $args]
    dict with options {}

    # Columns: a dummy, the segments, a dummy
    set W [steps $w]
    set head [res_head]
    set body [expr {[steps $l] - 2 * [rule_grid li.5]}]
    set tall [expr {2 * $head + $body}]
    set gap [rule_grid poly.9]
    set pitch [expr {$W + $gap}]
    set columns [expr {$segments + 2}]
    set inset [expr {max([rule_grid m1.4], [rule_grid m1.5])}]

    # The ring at its least width, poly.9 from every head and body
    set ring_width [steps 0.23]
    set x0 [expr {[steps [lindex $origin 0]] + $ring_width + $gap}]
    set y0 [expr {[steps [lindex $origin 1]] + $ring_width + $gap}]
    set array [list $x0 $y0 [expr {$x0 + $columns * $pitch - $gap}] [expr {$y0 + $tall}]]

    set resistor_body [device xhigh_po body]
    set resistor_head [device xhigh_po head]
    pushbox
    set saved_snap [snap]
    snap internal

    # Heads and bodies
    set bottoms {}
    set tops {}
    set bodies {}
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$x0 + $c * $pitch}]
        set bottom [list $cx $y0 [expr {$cx + $W}] [expr {$y0 + $head}]]
        set middle [list $cx [expr {$y0 + $head}] [expr {$cx + $W}] [expr {$y0 + $head + $body}]]
        set top [list $cx [expr {$y0 + $head + $body}] [expr {$cx + $W}] [expr {$y0 + $tall}]]
        paint_rect $resistor_head {*}$bottom
        paint_rect $resistor_body {*}$middle
        paint_rect $resistor_head {*}$top
        lappend bottoms $bottom
        lappend tops $top
        lappend bodies $middle
    }

    # Series joints on li1, top after an even segment, bottom after an odd one
    for {set s 0} {$s < $segments - 1} {incr s} {
        set heads [expr {$s % 2 ? $bottoms : $tops}]
        lassign [lindex $heads [expr {$s + 1}]] - hy0 hx1 hy1
        set next [lindex $heads [expr {$s + 2}] 0]
        paint_rect li $hx1 $hy0 $next $hy1
    }

    # Pads for A and B on met1
    set ends [list A [lindex $bottoms 1] B [lindex [expr {($segments - 1) % 2 ? $bottoms : $tops}] $segments]]
    set pins [dict create]
    foreach {name pad} $ends {
        paint_rect mcon {*}[grow $pad -$inset]
        paint_rect m1 {*}$pad
        dict set pins $name [box_um $pad]
    }

    # Tie the dummies' heads to the ring on li1
    foreach c [list 0 [expr {$columns - 1}]] {
        lassign [lindex $bottoms $c] hx0 hy0 hx1
        paint_rect li $hx0 [expr {$hy0 - $gap}] $hx1 $hy0
        lassign [lindex $tops $c] hx0 - hx1 hy1
        paint_rect li $hx0 $hy1 $hx1 [expr {$hy1 + $gap}]
    }

    set ring [guard_ring -kind p -box [box_um $array] -space [um $gap] -width [um $ring_width]]
    snap $saved_snap
    popbox

    dict set pins sub [dict get $ring pins B]
    return [dict create \
        bbox [dict get $ring bbox] \
        array [box_um $array] \
        segments [lmap box [lrange $bodies 1 $segments] {box_um $box}] \
        dummies [list [box_um [lindex $bodies 0]] [box_um [lindex $bodies end]]] \
        pins $pins]
}
