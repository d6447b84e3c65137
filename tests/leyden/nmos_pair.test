# nmos_pair generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown     {leyden::nmos_pair -w 1 -fingers 4}                {*unknown option '-fingers'*accepted: -w -l -nf -pattern -origin*}
        no_value    {leyden::nmos_pair -w 1 -nf}                       {*option -nf needs a value (an integer from 2 to 200)*}
        required    {leyden::nmos_pair -nf 4}                          {*option -w is required (0.42 to 100 um*}
        l_short     {leyden::nmos_pair -w 1 -l 0.145}                  {*option -l: 0.145 is outside the accepted range (0.15 to 100 um*}
        w_grid      {leyden::nmos_pair -w 1.001}                       {*option -w: 1.001 is off the 0.005 um grid*}
        nf_one      {leyden::nmos_pair -w 1 -nf 1}                     {*option -nf: 1 is outside the accepted range (an integer from 2 to 200)*}
        nf_many     {leyden::nmos_pair -w 1 -nf 201}                   {*option -nf: 201 is outside the accepted range (an integer from 2 to 200)*}
        nf_split    {leyden::nmos_pair -w 1 -nf 6}                     {*option -nf: 6 fingers do not fill the 2 units of each device with an even count each (accepted: a multiple of 4)*}
        counts      {leyden::nmos_pair -w 1 -nf 4 -pattern {ABBB}}     {*option -pattern: A has 1 units and B 3; both must have the same finger count*}
        centroid    {leyden::nmos_pair -w 1 -nf 4 -pattern {AABB}}     {*option -pattern: device A (A) is not common-centroid*}
        centroid_2d {leyden::nmos_pair -w 1 -nf 4 -pattern {AB AB}}    {*option -pattern: device A (A) is not common-centroid*}
        letter      {leyden::nmos_pair -w 1 -nf 4 -pattern {ABCBA}}     {*option -pattern: 'C' in row 1 names no device (accepted: A, B for A, B)*}
        ragged      {leyden::nmos_pair -w 1 -nf 4 -pattern {ABBA BA}}  {*option -pattern: row 2 'BA' has 2 units, the first row 4*}
        lower_case  {leyden::nmos_pair -w 1 -nf 4 -pattern {abba}}     {*option -pattern: row 'abba' is not accepted*}
    } {
        test pair-option-$id "nmos_pair refuses $id" -body {
            refused pair_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Draw a two-row pair for the tests below
    fresh pair_two_rows
    variable pair [leyden::nmos_pair -w 1.0 -l 0.5 -nf 8 -pattern {ABBA BAAB}]

    test pair-counts "A and B have equal finger counts" -body {
        variable pair
        list [llength [dict get $pair fingers A]] [llength [dict get $pair fingers B]]
    } -result {8 8}

    test pair-centroid "A and B share their centroid within one grid step" -body {
        variable pair
        foreach device {A B} {
            set sx 0.0
            set sy 0.0
            foreach point [dict get $pair fingers $device] {
                lassign $point x y
                set sx [expr {$sx + $x}]
                set sy [expr {$sy + $y}]
            }
            set n [llength [dict get $pair fingers $device]]
            set centre($device) [list [expr {$sx / $n}] [expr {$sy / $n}]]
        }
        lassign $centre(A) ax ay
        lassign $centre(B) bx by
        expr {abs($ax - $bx) <= 0.005 && abs($ay - $by) <= 0.005}
    } -result 1

    # A finger of A runs up to the top gate bar, one of B down to the bottom
    # one, so poly just above the diffusion tells the drawn order
    test pair-order "the drawn order of each row follows the pattern" -body {
        variable pair
        set rows {}
        foreach diff [dict get $pair diffs] {
            lassign $diff x0 y0 x1 y1
            set found {}
            dict for {device points} [dict get $pair fingers] {
                foreach point $points {
                    lassign $point x y
                    if {abs($y - ($y0 + $y1) / 2) < 0.01} {
                        lappend found $x
                    }
                }
            }
            set text ""
            foreach x [lsort -real $found] {
                set probe [expr {$y1 + 0.2}]
                append text [expr {"poly" in [layers_at $x $probe [expr {$x + 0.005}] [expr {$probe + 0.005}]] ? "A" : "B"}]
            }
            lappend rows $text
        }
        set rows
    } -result {AABBBBAA BBAAAABB}

    test pair-dummies "every row has a dummy finger at both ends" -body {
        variable pair
        set found {}
        foreach point [dict get $pair dummies] {
            lassign $point x y
            lappend found [expr {"nmos" in [layers_at $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]]}]
        }
        set found
    } -result {1 1 1 1}

    test pair-pins "pins of both devices, the source and the ring" -body {
        variable pair
        set found {}
        foreach pin [lsort [dict keys [dict get $pair pins]]] {
            lassign [dict get $pair pins $pin] x0 y0 x1 y1
            set layer [expr {$pin eq "B" ? "metal1" : "metal2"}]
            lappend found $pin [expr {$layer in [layers_at $x0 $y0 $x1 $y1]}]
        }
        set found
    } -result {B 1 DA 1 DB 1 GA 1 GB 1 S 1}
}
