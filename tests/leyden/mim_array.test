# mim_array generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    variable block_caps {cfp 12 csp 12 csn 12 cfn 12}
    variable block_pattern {DCDCDC BABABA ABABAB CDCDCD ABABAB CDCDCD DCDCDC BABABA}

    # Option errors
    foreach {id call pattern} {
        unknown      {leyden::mim_array -caps {a 2 b 2} -pattern {AB BA} -rows 2}    {*unknown option '-rows'*accepted: -caps -pattern -unit -origin*}
        no_value     {leyden::mim_array -caps {a 2 b 2} -pattern}                    {*option -pattern needs a value (one or more rows*}
        required     {leyden::mim_array -pattern {AB BA}}                            {*option -caps is required (name and unit count pairs*}
        unit_grid    {leyden::mim_array -caps {a 2 b 2} -pattern {AB BA} -unit 3.402} {*option -unit: 3.402 is off the 0.005 um grid (2 to 30 um*}
        unit_small   {leyden::mim_array -caps {a 2 b 2} -pattern {AB BA} -unit 1.995} {*option -unit: 1.995 is outside the accepted range (2 to 30 um*}
        unit_large   {leyden::mim_array -caps {a 2 b 2} -pattern {AB BA} -unit 30.005} {*option -unit: 30.005 is outside the accepted range (2 to 30 um*}
        one_cap      {leyden::mim_array -caps {a 4} -pattern {AA AA}}                {*option -caps: 'a 4' is not name and unit count pairs for two or more capacitors*}
        odd_caps     {leyden::mim_array -caps {a 2 b} -pattern {AB BA}}              {*option -caps: 'a 2 b' is not name and unit count pairs*}
        bad_name     {leyden::mim_array -caps {2a 2 b 2} -pattern {AB BA}}           {*option -caps: '2a 2' is not accepted (name and unit count pairs*}
        zero_count   {leyden::mim_array -caps {a 0 b 2} -pattern {BB}}               {*option -caps: 'a 0' is not accepted (name and unit count pairs*}
        lower_case   {leyden::mim_array -caps {a 2 b 2} -pattern {ab BA}}            {*option -pattern: row 'ab' is not accepted (one or more rows of capacitor letters*}
        ragged       {leyden::mim_array -caps {a 2 b 2} -pattern {AB BAB}}           {*option -pattern: row 2 'BAB' has 3 units, the first row 2*}
        three_caps   {leyden::mim_array -caps {a 2 b 2 c 2} -pattern {ABC CBA}}      {*option -pattern: row 1 'ABC' holds 3 capacitors; a row may hold two*}
        letter       {leyden::mim_array -caps {a 2 b 2} -pattern {AB BD}}            {*option -pattern: 'D' in row 2 names no capacitor (accepted: A, B for a, b)*}
        count        {leyden::mim_array -caps {a 2 b 2} -pattern {AB BB}}            {*option -pattern: capacitor a (A) has 1 units in the pattern and 2 asked for*}
        centroid     {leyden::mim_array -caps {a 2 b 2} -pattern {AB AB}}            {*option -pattern: capacitor a (A) is not common-centroid; its centroid lies -0.500 columns and 0.000 rows from the centre*}
        odd_counts   {leyden::mim_array -caps {a 3 b 1} -pattern {AA AB}}            {*option -pattern: capacitor a (A) is not common-centroid*}
        seven_units  {leyden::mim_array -caps {a 7 b 9} -pattern {ABBA BAAB ABBA BABB}} {*option -pattern: capacitor a (A) is not common-centroid*}
    } {
        test mim-option-$id "mim_array refuses $id" -body {
            refused mim_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Draw the block's array once for the tests below
    fresh mim_block
    variable block [leyden::mim_array -caps $block_caps -pattern $block_pattern]

    # Every capacitor's units have their centroid within one grid step of the centre
    test mim-centroid "each capacitor's centroid is the array's centre" -body {
        variable block
        lassign [dict get $block centre] xc yc
        set off {}
        dict for {name units} [dict get $block units] {
            set sx 0.0
            set sy 0.0
            foreach unit $units {
                lassign [dict get $unit box] x0 y0 x1 y1
                set sx [expr {$sx + ($x0 + $x1) / 2.0}]
                set sy [expr {$sy + ($y0 + $y1) / 2.0}]
            }
            set n [llength $units]
            lappend off $name [expr {abs($sx / $n - $xc) <= 0.005 && abs($sy / $n - $yc) <= 0.005}]
        }
        set off
    } -result {cfp 1 csp 1 csn 1 cfn 1}

    # Each capacitor has its unit count, and each unit is drawn with its tab via
    test mim-counts "each capacitor has the units asked for, drawn" -body {
        variable block
        set found {}
        dict for {name units} [dict get $block units] {
            set drawn 0
            foreach unit $units {
                lassign [dict get $unit box] x0 y0 x1 y1
                set here [layers_at $x0 $y0 [expr {$x0 + 0.01}] [expr {$y0 + 0.01}]]
                lassign [dict get $unit via] vx0 vy0 vx1 vy1
                set via [layers_at $vx0 $vy0 $vx1 $vy1]
                if {"mimcap" in $here && "via2" in $via} {
                    incr drawn
                }
            }
            lappend found $name [llength $units] $drawn
        }
        set found
    } -result {cfp 12 12 csp 12 12 csn 12 12 cfn 12 12}

    # The dummy ring: one unit at every ring position, and met3 between neighbours
    test mim-dummy-ring "the dummy ring is complete and joined" -body {
        variable block
        lassign [dict get $block pitch] px py
        set positions {}
        foreach box [dict get $block dummies] {
            lassign $box x0 y0
            lappend positions [list $x0 $y0]
            if {"mimcap" ni [layers_at $x0 $y0 [expr {$x0 + 0.01}] [expr {$y0 + 0.01}]]} {
                return "no capm at $x0 $y0"
            }
        }
        set xs [lsort -real -unique [lmap p $positions {lindex $p 0}]]
        set ys [lsort -real -unique [lmap p $positions {lindex $p 1}]]
        set gaps 0
        foreach box [dict get $block dummies] {
            lassign $box x0 y0 x1 y1
            set right [expr {$x1 + 0.5}]
            set above [expr {$y1 + 0.5}]
            if {$x0 < [lindex $xs end] && ($y0 == [lindex $ys 0] || $y0 == [lindex $ys end])
                && "metal3" ni [layers_at $right $y0 [expr {$right + 0.01}] [expr {$y0 + 0.01}]]} {
                incr gaps
            }
            if {$y0 < [lindex $ys end] && ($x0 == [lindex $xs 0] || $x0 == [lindex $xs end])
                && "metal3" ni [layers_at $x0 $above [expr {$x0 + 0.01}] [expr {$above + 0.01}]]} {
                incr gaps
            }
        }
        list [llength $positions] [llength $xs] [llength $ys] $gaps
    } -result {32 8 10 0}

    # The pitch follows the rules table: capm, tab (capm.8, via2.1a, m3.4) and
    # capm.11 across, capm, capm.3 and capm.11 down, rounded up to even steps
    foreach {id unit px py} {
        unit_3.4 3.4 5.150 4.880
        unit_4.0 4.0 5.750 5.480
    } {
        test mim-pitch-$id "pitch of a $unit um unit" -body {
            lassign [leyden::mim_pitch [leyden::steps $unit]] x y
            fmt [list [leyden::um $x] [leyden::um $y]]
        } -result [fmt [list $px $py]]
    }

    test mim-pitch-drawn "units are drawn at the pitch, at least 5.15 um across" -body {
        variable block
        lassign [dict get $block pitch] px py
        set xs [lsort -real -unique [lmap box [dict get $block dummies] {lindex $box 0}]]
        set ys [lsort -real -unique [lmap box [dict get $block dummies] {lindex $box 1}]]
        set steps {}
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            lappend steps [format %.3f [expr {$b - $a}]]
        }
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            lappend steps [format %.3f [expr {$b - $a}]]
        }
        list [lsort -unique $steps] [expr {$px >= 5.15 - 1e-9}]
    } -result {{4.880 5.150} 1}

    # A via2 at the tie reaches the first bottom-plate bus straight below it
    test mim-tie "the dummy tie lies in the ring, above the first bus" -body {
        variable block
        lassign [dict get $block tie] x0 y0 x1 y1
        set bus [lindex [dict get $block buses bottom] 0]
        list [expr {"metal3" in [layers_at $x0 $y0 $x1 $y1]}] \
             [expr {"mimcap" in [layers_at $x0 $y0 $x1 $y1]}] \
             [expr {"metal2" in [layers_at $x0 $bus $x1 [expr {$bus + 0.26}]]}]
    } -result {1 0 1}

    test mim-pins "every plate has its pin on met2 and the dummy on met3" -body {
        variable block
        set found {}
        foreach pin [lsort [dict keys [dict get $block pins]]] {
            lassign [dict get $block pins $pin] x0 y0 x1 y1
            set layer [expr {$pin eq "dummy" ? "metal3" : "metal2"}]
            lappend found $pin [expr {$layer in [layers_at $x0 $y0 $x1 $y1]}]
        }
        set found
    } -result {cfn,bottom 1 cfn,top 1 cfp,bottom 1 cfp,top 1 csn,bottom 1 csn,top 1 csp,bottom 1 csp,top 1 dummy 1}
}
