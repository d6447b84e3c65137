# Generator pmos_mirror

# pfet_01v8 cascode current mirrors. Each branch is a source device (gate G,
# length -l) in series with a cascode device (gate GC, length -lc), and
# -branches gives each branch's name and its count of unit cells, so a
# ratio such as 4/3 is made of whole units. A unit is two stacks sharing
# their drain: S | G | M | GC | D | GC | M | G | S, so neighbouring units
# share the source column. -pattern lists the rows of units from the top,
# the branches taking the letters A, B, C and so on; every branch's
# centroid must lie at the pattern's centre. Each row has a dummy finger at
# both ends tied to S, and the mirror sits in an n-tap ring in its nwell.
#
# Above each row run the met2 straps of every branch's drain and of GC,
# below it those of every branch's middle node M, of G and of S.
#
# Returns a dict: bbox, pins (S, G, GC, and D_NAME and M_NAME of each
# branch on met2, B on the ring's met1), order (the rows, top first), units
# (for each branch a list of unit centres {x y} in um), diffs (each row's
# diffusion box, top first) and dummies (dummy finger centres).
proc leyden::pmos_mirror {args} {
    set spec [dict create \
        w        [list um {} [device pfet w]] \
        l        [list um 0.15 [device pfet l]] \
        lc       [list um 0.15 [device pfet l]] \
        branches {caps {} {}} \
        pattern  {rows {} {}} \
        origin   {point {0 0} {}} \
    ]
    set options [parse_options pmos_mirror $spec $args]
    dict with options {}
    set letters [check_centroid pmos_mirror $branches $pattern branch]
    set names [dict keys $branches]

    set W [steps $w]
    set L [steps $l]
    set LC [steps $lc]
    set drains [lmap name $names {string cat D_ $name}]
    set middles [lmap name $names {string cat M_ $name}]
    set rows {}
    foreach text $pattern {
        set columns {S S}
        set fingers [list [list dummy $L]]
        foreach letter [split $text ""] {
            set name [lindex $names [lsearch $letters $letter]]
            lappend columns M_$name D_$name M_$name S
            lappend fingers [list bottom $L] [list top $LC] [list top $LC] [list bottom $L]
        }
        lappend columns S
        lappend fingers [list dummy $L]
        lappend rows [dict create type pfet w $W columns $columns fingers $fingers \
            top [concat $drains GC] bottom [concat $middles G S] gates {top GC bottom G}]
    }

    set drawn [draw_rows $rows [lmap v $origin {steps $v}] [concat S G GC $drains $middles]]
    set ring [guard_ring -kind n -box [dict get $drawn bbox]]

    # Unit centres: the middle of each unit's four fingers
    set by_letter [unit_centres $drawn $pattern 4]
    set units [dict create]
    foreach name $names letter $letters {
        dict set units $name [expr {[dict exists $by_letter $letter] ? [dict get $by_letter $letter] : {}}]
    }

    set pins [dict get $drawn pins]
    dict set pins B [dict get $ring pins B]
    return [dict create bbox [dict get $ring bbox] pins $pins order $pattern units $units \
        diffs [dict get $drawn diffs] dummies [dict get $drawn dummies]]
}
