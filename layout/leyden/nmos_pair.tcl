# Generator nmos_pair

# Two nfet_01v8 devices A and B with a shared source, interdigitated in
# rows of units, each an even number of fingers around its drains, in a
# p-tap ring. Above each row run the met2 straps of DA, GA and S, below it
# those of DB, GB and S, joined across rows by met3 spines. Returns a dict:
# bbox, pins, straps (net -> met2 boxes, top row first), order (each row's
# units, top row first), fingers (finger centres of A and B), diffs,
# dummies and strips (tap strip boxes), in um.
proc leyden::nmos_pair {args} {
    set spec [dict create \
        w       [list um {} [device nfet w]] \
        l       [list um 0.15 [device nfet l]] \
        nf      {int 4 {2 200}} \
        pattern {rows ABBA {}} \
        origin  {point {0 0} {}} \
    ]
    set options [parse_options nmos_pair $spec $args]
    dict with options {}
    set per_unit [check_pair nmos_pair $pattern $nf]

    set W [steps $w]
    set L [steps $l]
    set units [list A [list top DA] B [list bottom DB]]
    set rows {}
    foreach text $pattern {
        set columns {S S}
        set fingers [list [list dummy $L]]
        foreach letter [split $text ""] {
            lassign [dict get $units $letter] side drain
            for {set k 0} {$k < $per_unit} {incr k 2} {
                lappend columns $drain S
                lappend fingers [list $side $L] [list $side $L]
            }
        }
        lappend columns S
        lappend fingers [list dummy $L]
        lappend rows [dict create type nfet w $W columns $columns fingers $fingers \
            top {DA GA S} bottom {DB GB S} gates {top GA bottom GB} symmetric 1]
    }

    set drawn [draw_rows $rows [lmap v $origin {steps $v}] {DA DB GA GB S}]
    set ring [guard_ring -kind p -box [dict get $drawn bbox]]

    # Finger centres of each device, from the rows as drawn
    set fingers_of [lmap text $pattern {
        join [lmap letter [split $text ""] {string repeat $letter $per_unit}] ""
    }]
    set centres [dict merge [dict create A {} B {}] [unit_centres $drawn $fingers_of 1]]

    set pins [dict get $drawn pins]
    dict set pins B [dict get $ring pins B]
    return [dict create bbox [dict get $ring bbox] pins $pins straps [dict get $drawn straps] order $pattern fingers $centres \
        diffs [dict get $drawn diffs] dummies [dict get $drawn dummies] strips [dict get $drawn strips]]
}

# Check a pair's pattern; returns the fingers of each unit
proc leyden::check_pair {caller pattern nf} {
    set all [join $pattern ""]
    set a [regexp -all A $all]
    set b [regexp -all B $all]
    if {$a != $b} {
        error "$caller: option -pattern: A has $a units and B $b; both must have the same finger count"
    }
    check_centroid $caller [list A $a B $b] $pattern device
    if {$nf % (2 * $a) != 0} {
        error "$caller: option -nf: $nf fingers do not fill the $a units of each device with an even count each (accepted: a multiple of [expr {2 * $a}])"
    }
    return [expr {$nf / $a}]
}
