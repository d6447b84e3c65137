# switch_tg and switch_boot generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        tg_unknown   {leyden::switch_tg -wn 1 -size 2}          {*unknown option '-size'*accepted: -wn -wp -l -nf -wni -wpi -origin*}
        tg_no_value  {leyden::switch_tg -wp}                    {*option -wp needs a value (0.42 to 100 um*}
        tg_narrow    {leyden::switch_tg -wn 0.415}              {*option -wn: 0.415 is outside the accepted range (0.42 to 100 um*}
        tg_short     {leyden::switch_tg -l 0.145}               {*option -l: 0.145 is outside the accepted range (0.15 to 100 um*}
        tg_grid      {leyden::switch_tg -wpi 0.843}             {*option -wpi: 0.843 is off the 0.005 um grid*}
        tg_nf_zero   {leyden::switch_tg -nf 0}                  {*option -nf: 0 is outside the accepted range (an integer from 1 to 50)*}
        boot_unknown {leyden::switch_boot -w 1 -cap 4}          {*unknown option '-cap'*accepted: -w -l -nf -cunits -cunit -cplace -origin*}
        boot_value   {leyden::switch_boot -cunits}              {*option -cunits needs a value (an integer from 1 to 64)*}
        boot_none    {leyden::switch_boot -cunits 0}            {*option -cunits: 0 is outside the accepted range (an integer from 1 to 64)*}
        boot_many    {leyden::switch_boot -cunits 65}           {*option -cunits: 65 is outside the accepted range (an integer from 1 to 64)*}
        boot_unit    {leyden::switch_boot -cunit 1.995}         {*option -cunit: 1.995 is outside the accepted range (2 to 30 um*}
        boot_big     {leyden::switch_boot -cunit 30.005}        {*option -cunit: 30.005 is outside the accepted range (2 to 30 um*}
        boot_place   {leyden::switch_boot -cplace under}        {*option -cplace: 'under' is not accepted (one of over, beside)*}
        boot_narrow  {leyden::switch_boot -w 0.4}               {*option -w: 0.4 is outside the accepted range (0.42 to 100 um*}
    } {
        test switch-option-$id "switch generators refuse $id" -body {
            refused switch_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Pins on met2 inside the bounding box
    foreach {id call pins} {
        tg   {leyden::switch_tg -wn 1 -wp 2}   {A CK Z vdd vss}
        boot {leyden::switch_boot -w 1}        {CK IN OUT vdd vss}
        boot_beside {leyden::switch_boot -cplace beside} {CK IN OUT vdd vss}
    } {
        test switch-pins-$id "$id pins are on met2 inside the cell" -body {
            fresh switch_pins_$id
            set drawn [eval $call]
            lassign [dict get $drawn bbox] bx0 by0 bx1 by1
            set found {}
            foreach pin [lsort [dict keys [dict get $drawn pins]]] {
                lassign [dict get $drawn pins $pin] x0 y0 x1 y1
                set inside [expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}]
                lappend found $pin [expr {$inside && "metal2" in [layers_at $x0 $y0 $x1 $y1]}]
            }
            list [lsort [dict keys [dict get $drawn pins]]] $found
        } -result [list $pins [join [lmap p $pins {list $p 1}]]]
    }

    # The returned overlap is C3's area over the device area: all of it for
    # the sample sizes drawn over the devices, none beside them, and the
    # intersection of the two boxes in every case
    foreach {id options covered} {
        over_8    {-cplace over}                         all
        over_12   {-cplace over -cunits 12 -w 2 -nf 2}   some
        over_big  {-cplace over -cunits 64 -cunit 30}    some
        beside_8  {-cplace beside}                       none
        beside_1  {-cplace beside -cunits 1 -cunit 2}    none
    } {
        test switch-boot-cap-$id "switch_boot's C3 over the devices, $id" -body {
            fresh boot_cap_$id
            set drawn [leyden::switch_boot {*}$options]
            lassign [dict get $drawn cap] cx0 cy0 cx1 cy1
            lassign [dict get $drawn devices] dx0 dy0 dx1 dy1
            set area [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]
            set common [expr {max(0, min($cx1, $dx1) - max($cx0, $dx0)) * max(0, min($cy1, $dy1) - max($cy0, $dy0))}]
            set overlap [dict get $drawn overlap]
            set found [expr {$overlap == 0 ? "none" : abs($overlap - $area) < 0.01 ? "all" : "some"}]
            list $found [expr {abs($overlap - $common) < 0.01}]
        } -result [list $covered 1]
    }

    # Generators put Magic's snap mode back, and draw the same from either mode
    test switch-boot-snap "switch_boot leaves the snap mode as it found it" -body {
        fresh boot_snap_internal
        set internal [dict get [leyden::switch_boot] bbox]
        fresh boot_snap_lambda
        snap lambda
        set lambda [dict get [leyden::switch_boot] bbox]
        set after [snap]
        snap internal
        list $after [expr {$internal eq $lambda}]
    } -result {lambda 1}

    # The bounding box holds everything drawn
    foreach {id options} {
        over   {-w 1}
        beside {-w 1 -cplace beside}
        big    {-cunits 64 -cunit 30}
    } {
        test switch-bbox-$id "switch_boot's bounding box holds the cell, $id" -body {
            fresh switch_bbox_$id
            set drawn [leyden::switch_boot {*}$options]
            lassign [dict get $drawn bbox] bx0 by0 bx1 by1
            lassign [cell_bbox] cx0 cy0 cx1 cy1
            expr {$cx0 >= $bx0 - 0.001 && $cy0 >= $by0 - 0.001 && $cx1 <= $bx1 + 0.001 && $cy1 <= $by1 + 0.001}
        } -result 1
    }
}
