# Generators pmos_mirror and nmos_mirror

# pfet_01v8 cascode current mirrors in an n-tap ring, drawn by mirror
proc leyden::pmos_mirror {args} {
    return [mirror pmos_mirror pfet $args]
}

# nfet_01v8 cascode current mirrors in a p-tap ring, drawn by mirror
proc leyden::nmos_mirror {args} {
    return [mirror nmos_mirror nfet $args]
}

# Cascode current mirrors of one device type. Each branch is a source
# device (gate G, length -l) in series with a cascode (gate GC, length
# -lc), made of units of two stacks sharing their drain:
# S | G | M | GC | D | GC | M | G | S. Above each row run the met2 straps
# of every branch's drain and of GC, below it those of every middle node
# M, of G and of S; the second row, the fourth and so on take the drains
# and the middles in reverse order. The drain of the branch named by
# -diode joins the G strap instead of a strap of its own, which makes that
# branch the mirror's input diode. A pfet mirror sits in an n-tap ring in
# its nwell, an nfet mirror in a p-tap ring in the substrate. Returns a
# dict: bbox, pins, straps (net -> met2 boxes, top row first), order (the
# rows, top first), units (unit centres of each branch), diffs, dummies
# and strips (tap strip boxes), in um.
proc leyden::mirror {caller type arguments} {
    set spec [dict create \
        w        [list um {} [device $type w]] \
        l        [list um 0.15 [device $type l]] \
        lc       [list um 0.15 [device $type l]] \
        branches {caps {} {}} \
        pattern  {rows {} {}} \
        diode    {name - {}} \
        origin   {point {0 0} {}} \
    ]
    set options [parse_options $caller $spec $arguments]
    dict with options {}
    set names [dict keys $branches]
    if {$diode ne "-" && $diode ni $names} {
        error "$caller: option -diode: '$diode' names no branch (accepted: [join $names {, }], or - for none)"
    }
    set letters [check_centroid $caller $branches $pattern branch]

    set W [steps $w]
    set L [steps $l]
    set LC [steps $lc]
    set drains [lmap name $names {expr {$name eq $diode ? [continue] : "D_$name"}}]
    set middles [lmap name $names {string cat M_ $name}]
    set rows {}
    set turn 0
    foreach text $pattern {
        set columns {S S}
        set fingers [list [list dummy $L]]
        foreach letter [split $text ""] {
            set name [lindex $names [lsearch $letters $letter]]
            set drain [expr {$name eq $diode ? "G" : "D_$name"}]
            lappend columns M_$name $drain M_$name S
            lappend fingers [list bottom $L] [list top $LC] [list top $LC] [list bottom $L]
        }
        lappend columns S
        lappend fingers [list dummy $L]

        # The strap next to a row picks up most of its gates' coupling, and
        # the one beside GC most of GC's, so every other row takes the
        # drains and the middles in reverse order
        set near_top [expr {$turn % 2 ? [lreverse $drains] : $drains}]
        set near_bottom [expr {$turn % 2 ? [lreverse $middles] : $middles}]
        lappend rows [dict create type $type w $W columns $columns fingers $fingers \
            top [concat $near_top GC] bottom [concat $near_bottom G S] gates {top GC bottom G} symmetric 1]
        incr turn
    }

    set drawn [draw_rows $rows [lmap v $origin {steps $v}] [concat S G GC $drains $middles]]
    set ring [guard_ring -kind [dict get {nfet p pfet n} $type] -box [dict get $drawn bbox]]

    # Unit centres: the middle of each unit's four fingers
    set by_letter [unit_centres $drawn $pattern 4]
    set units [dict create]
    foreach name $names letter $letters {
        dict set units $name [expr {[dict exists $by_letter $letter] ? [dict get $by_letter $letter] : {}}]
    }

    set pins [dict get $drawn pins]
    dict set pins B [dict get $ring pins B]
    return [dict create bbox [dict get $ring bbox] pins $pins straps [dict get $drawn straps] order $pattern units $units \
        diffs [dict get $drawn diffs] dummies [dict get $drawn dummies] strips [dict get $drawn strips]]
}
