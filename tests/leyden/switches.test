# switch_tg and switch_boot generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        tg_unknown   {leyden::switch_tg -wn 1 -size 2}          {*unknown option '-size'*accepted: -wn -wp -l -nf -wni -wpi -count -origin*}
        tg_no_value  {leyden::switch_tg -wp}                    {*option -wp needs a value (0.42 to 100 um*}
        tg_narrow    {leyden::switch_tg -wn 0.415}              {*option -wn: 0.415 is outside the accepted range (0.42 to 100 um*}
        tg_short     {leyden::switch_tg -l 0.145}               {*option -l: 0.145 is outside the accepted range (0.15 to 100 um*}
        tg_grid      {leyden::switch_tg -wpi 0.843}             {*option -wpi: 0.843 is off the 0.005 um grid*}
        tg_nf_zero   {leyden::switch_tg -nf 0}                  {*option -nf: 0 is outside the accepted range (an integer from 1 to 50)*}
        tg_none      {leyden::switch_tg -count 0}               {*option -count: 0 is outside the accepted range (an integer from 1 to 8)*}
        tg_many      {leyden::switch_tg -count 9}               {*option -count: 9 is outside the accepted range (an integer from 1 to 8)*}
        tg_count     {leyden::switch_tg -count 2.5}             {*option -count: '2.5' is not an integer (an integer from 1 to 8)*}
        tg_bank_wn   {leyden::switch_tg -count 2 -wn 25.285}    {switch_tg: option -wn: 25.285 um is too wide for a bank (-count 2), whose rings reach the middle of a diffusion up to 25.28 um wide}
        tg_bank_wni  {leyden::switch_tg -count 8 -wni 30}       {switch_tg: option -wni: 30 um is too wide for a bank (-count 8)*}
        tg_bank_wp   {leyden::switch_tg -count 3 -wp 30 -wpi 26} {switch_tg: option -wp: 30 um is too wide*}
        tg_bank_wpi  {leyden::switch_tg -count 3 -wp 26 -wpi 30} {switch_tg: option -wpi: 30 um is too wide*}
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
        tg_one  {leyden::switch_tg -count 1}   {A CK Z vdd vss}
        tg_bank {leyden::switch_tg -count 3}   {A1 A2 A3 CK Z1 Z2 Z3 vdd vss}
        tg_wide {leyden::switch_tg -count 2 -wn 25.28 -wp 25.28 -wni 25.28 -wpi 25.28 -nf 2} {A1 A2 CK Z1 Z2 vdd vss}
        tg_most {leyden::switch_tg -count 8}   {A1 A2 A3 A4 A5 A6 A7 A8 CK Z1 Z2 Z3 Z4 Z5 Z6 Z7 Z8 vdd vss}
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

    # A bank shares one inverter: each gate adds a column as wide as the
    # step from one gate's straps to the next, and nothing to the height
    test switch-bank-columns "each gate of a bank adds one gate's column" -body {
        set sizes {}
        foreach count {2 3 4 8} {
            fresh bank_columns_$count
            set drawn [leyden::switch_tg -count $count]
            lassign [dict get $drawn bbox] x0 y0 x1 y1
            lappend sizes [expr {$x1 - $x0}] [expr {$y1 - $y0}]
        }
        lassign $sizes w2 h2 w3 h3 w4 h4 w8 h8
        set pitch [expr {[lindex [dict get $drawn straps A2] 0 0] - [lindex [dict get $drawn straps A1] 0 0]}]
        list [expr {abs($w3 - $w2 - $pitch) < 0.001 && abs($w4 - $w3 - $pitch) < 0.001 && abs($w8 - $w4 - 4 * $pitch) < 0.001}] \
            [expr {$h2 == $h3 && $h3 == $h4 && $h4 == $h8}]
    } -result {1 1}

    # One n-tap ring over one p-tap ring, both round every column, and a
    # met3 spine for CK, CKB and each A and Z
    test switch-bank-rings "a bank's two rings hold every gate" -body {
        fresh bank_rings
        set drawn [leyden::switch_tg -count 4]
        lassign [dict get $drawn rings n] nx0 ny0 nx1 ny1
        lassign [dict get $drawn rings p] px0 py0 px1 py1
        set inside 1
        foreach k {1 2 3 4} {
            foreach net [list A$k Z$k] {
                lassign [lindex [dict get $drawn straps $net] 0] x0
                if {$x0 <= $nx0 || $x0 >= $nx1 || $x0 <= $px0 || $x0 >= $px1} {
                    set inside 0
                }
            }
        }
        set spines {}
        dict for {net box} [dict get $drawn spines] {
            lassign $box x0 y0 x1 y1
            lappend spines $net [expr {"metal3" in [layers_at $x0 $y0 $x1 $y1]}]
        }
        list [expr {$py1 < $ny0}] $inside [expr {"nwell" in [layers_at $nx0 $ny0 [expr {$nx0 + 0.1}] [expr {$ny0 + 0.1}]]}] \
            [lsort -stride 2 $spines] [llength [dict get $drawn strips]]
    } -result {1 1 1 {A1 1 A2 1 A3 1 A4 1 CK 1 CKB 1 Z1 1 Z2 1 Z3 1 Z4 1} 0}

    # A count of 1 is the four-row gate, with the same box as no count
    test switch-bank-one "a count of 1 draws the single gate" -body {
        fresh bank_one_default
        set plain [leyden::switch_tg -wn 1 -wp 2 -nf 2]
        fresh bank_one
        set one [leyden::switch_tg -wn 1 -wp 2 -nf 2 -count 1]
        list [expr {[dict get $plain bbox] eq [dict get $one bbox]}] [lsort [dict keys [dict get $one spines]]]
    } -result {1 {A CK CKB Z}}

    # The bounding box holds everything drawn, and the snap mode is kept
    foreach {id options} {
        two   {-count 2 -nf 2 -l 0.3}
        eight {-count 8 -wn 2 -wp 4 -wni 1 -wpi 2}
        wide  {-count 2 -wn 25.28 -wp 25.28 -wni 25.28 -wpi 25.28}
    } {
        test switch-bank-bbox-$id "a bank's bounding box holds the cell, $id" -body {
            fresh bank_bbox_$id
            set drawn [leyden::switch_tg {*}$options]
            lassign [dict get $drawn bbox] bx0 by0 bx1 by1
            lassign [cell_bbox] cx0 cy0 cx1 cy1
            expr {$cx0 >= $bx0 - 0.001 && $cy0 >= $by0 - 0.001 && $cx1 <= $bx1 + 0.001 && $cy1 <= $by1 + 0.001}
        } -result 1
    }

    test switch-bank-snap "a bank leaves the snap mode as it found it" -body {
        fresh bank_snap_internal
        set internal [dict get [leyden::switch_tg -count 3] bbox]
        fresh bank_snap_lambda
        snap lambda
        set lambda [dict get [leyden::switch_tg -count 3] bbox]
        set after [snap]
        snap internal
        list $after [expr {$internal eq $lambda}]
    } -result {lambda 1}
}
