# pmos_mirror generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown   {leyden::pmos_mirror -w 1 -branches {r 1 o 1} -pattern AB -ratio 2}     {*unknown option '-ratio'*accepted: -w -l -lc -branches -pattern -diode -origin*}
        no_value  {leyden::pmos_mirror -w 1 -branches {r 1 o 1} -pattern}                 {*option -pattern needs a value*}
        required  {leyden::pmos_mirror -w 1 -pattern AB}                                  {*option -branches is required*}
        lc_short  {leyden::pmos_mirror -w 1 -lc 0.1 -branches {r 1 o 1} -pattern AB}     {*option -lc: 0.1 is outside the accepted range (0.15 to 100 um*}
        one       {leyden::pmos_mirror -w 1 -branches {r 2} -pattern AA}                  {*option -branches: 'r 2' is not name and unit count pairs for two or more*}
        counts    {leyden::pmos_mirror -w 1 -branches {r 3 o 4} -pattern BAAAB}           {*option -pattern: branch o (B) has 2 units in the pattern and 4 asked for*}
        centroid  {leyden::pmos_mirror -w 1 -branches {r 3 o 4} -pattern AAABBBB}         {*option -pattern: branch r (A) is not common-centroid*}
        letter    {leyden::pmos_mirror -w 1 -branches {r 1 o 1} -pattern AC}              {*option -pattern: 'C' in row 1 names no branch (accepted: A, B for r, o)*}
        diode     {leyden::pmos_mirror -w 1 -branches {r 1 o 2} -pattern BAB -diode R}    {*option -diode: 'R' names no branch (accepted: r, o, or - for none)*}
    } {
        test mirror-option-$id "pmos_mirror refuses $id" -body {
            refused mirror_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Draw the 4/3 mirror of the OTA's top sources for the tests below
    fresh mirror_4to3
    variable mirror [leyden::pmos_mirror -w 1 -l 0.5 -lc 0.5 -branches {ref 3 out 4} -pattern BABABAB]

    test mirror-ratio "each branch has the units asked for" -body {
        variable mirror
        list [llength [dict get $mirror units ref]] [llength [dict get $mirror units out]]
    } -result {3 4}

    test mirror-centroid "every branch's centroid is the mirror's centre" -body {
        variable mirror
        set all {}
        dict for {branch points} [dict get $mirror units] {
            lappend all {*}$points
        }
        set cx [expr {[tcl::mathop::+ {*}[lmap p $all {lindex $p 0}]] / [llength $all]}]
        set found {}
        dict for {branch points} [dict get $mirror units] {
            set mx [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / [llength $points]}]
            lappend found $branch [expr {abs($mx - $cx) <= 0.005}]
        }
        set found
    } -result {ref 1 out 1}

    test mirror-order "units alternate as the pattern asks" -body {
        variable mirror
        set units {}
        dict for {branch points} [dict get $mirror units] {
            foreach point $points {
                lappend units [list [lindex $point 0] $branch]
            }
        }
        join [lmap unit [lsort -real -index 0 $units] {expr {[lindex $unit 1] eq "ref" ? "A" : "B"}}] ""
    } -result BABABAB

    test mirror-dummies "the row has a dummy finger at both ends" -body {
        variable mirror
        set found {}
        foreach point [dict get $mirror dummies] {
            lassign $point x y
            lappend found [expr {"pmos" in [layers_at $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]]}]
        }
        set found
    } -result {1 1}

    # The OTA's top mirror takes its diode in a branch of its own
    test mirror-diode "pmos_mirror -diode leaves that branch without a drain strap" -body {
        fresh mirror_diode
        set drawn [leyden::pmos_mirror -w 1 -branches {a 2 b 2 r 1} -pattern ABCBA -diode r]
        lsort [dict keys [dict get $drawn straps]]
    } -result {D_a D_b G GC M_a M_b M_r S}

    test mirror-well "the mirror sits in an nwell" -body {
        variable mirror
        lassign [lindex [dict get $mirror diffs] 0] x0 y0 x1 y1
        expr {"nwell" in [layers_at [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x0 - 0.05}] [expr {$y0 - 0.05}]]}
    } -result 1
}
