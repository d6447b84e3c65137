# mim_plain generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown     {leyden::mim_plain -units 2 -rows 1}          {mim_plain: unknown option '-rows' (accepted: -units -unit -columns -origin)}
        no_value    {leyden::mim_plain -units}                    {mim_plain: option -units needs a value (an integer from 1 to 64)}
        none        {leyden::mim_plain -units 0}                  {mim_plain: option -units: 0 is outside the accepted range (an integer from 1 to 64)}
        many        {leyden::mim_plain -units 65}                 {mim_plain: option -units: 65 is outside the accepted range (an integer from 1 to 64)}
        small       {leyden::mim_plain -unit 1.995}               {mim_plain: option -unit: 1.995 is outside the accepted range (2 to 30 um*}
        large       {leyden::mim_plain -unit 30.005}              {mim_plain: option -unit: 30.005 is outside the accepted range (2 to 30 um*}
        grid        {leyden::mim_plain -unit 3.402}               {mim_plain: option -unit: 3.402 is off the 0.005 um grid*}
        no_columns  {leyden::mim_plain -units 2 -columns 0}       {mim_plain: option -columns: 0 is outside the accepted range (an integer from 1 to 64)}
        wide        {leyden::mim_plain -units 2 -columns 3}       {mim_plain: option -columns: 3 columns for 2 units (accepted: 1 to 2)}
        origin      {leyden::mim_plain -origin {0 0.002}}         {mim_plain: option -origin: 0.002 is off the 0.005 um grid*}
    } {
        test mim-plain-option-$id "mim_plain refuses $id" -body {
            refused mim_plain_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # One unit: the plate's corner at the origin, the unit capm.3 inside it
    test mim-plain-one "mim_plain draws one unit at its origin" -body {
        fresh mim_plain_one
        set drawn [leyden::mim_plain -units 1 -unit 3.4 -origin {1 2}]
        lassign [dict get $drawn pins T] tx0 ty0 tx1 ty1
        lassign [dict get $drawn pins B] bx0 by0 bx1 by1
        list [fmt [dict get $drawn bbox]] [fmt [dict get $drawn cap]] [cell_bbox] \
            [layers_at $tx0 $ty0 $tx1 $ty1] [layers_at $bx0 $by0 [expr {$bx0 + 0.1}] [expr {$by0 + 0.1}]]
    } -result [list [fmt {1 2 4.68 5.68}] [fmt {1.14 2.14 4.54 5.54}] [fmt {1 2 4.68 5.68}] \
        {metal3 mimcap mimcapcontact metal4} metal3]

    # Three units in two columns fill the top row and the first slot below
    test mim-plain-rows "mim_plain fills rows of -columns units from the top left" -body {
        fresh mim_plain_rows
        set drawn [leyden::mim_plain -units 3 -unit 2 -columns 2]
        lassign [dict get $drawn cap] x0 y0 x1 y1
        set found {}
        foreach {cx cy} [list [expr {$x0 + 1}] [expr {$y1 - 1}]  [expr {$x1 - 1}] [expr {$y1 - 1}] \
                              [expr {$x0 + 1}] [expr {$y0 + 1}]  [expr {$x1 - 1}] [expr {$y0 + 1}]] {
            lappend found [expr {[lsearch -glob [layers_at $cx $cy [expr {$cx + 0.005}] [expr {$cy + 0.005}]] mimcap*] >= 0}]
        }
        list [fmt [dict get $drawn cap]] $found
    } -result [list [fmt {0.14 0.14 4.98 4.98}] {1 1 1 0}]

    test mim-plain-place "place puts a plain capacitor right of a box" -body {
        fresh mim_plain_place
        set drawn [leyden::place {leyden::mim_plain -unit 3.4} -beside {0 0 1 1} -side right -space 0.5 -align bottom]
        list [fmt [dict get $drawn origin]] [fmt [dict get $drawn bbox]]
    } -result [list [fmt {1.5 0}] [fmt {1.5 0 5.18 3.68}]]

    test mim-plain-snap "mim_plain leaves the snap mode as it found it" -body {
        fresh mim_plain_snap
        snap lambda
        leyden::mim_plain
        set mode [snap]
        snap internal
        set mode
    } -result lambda
}
