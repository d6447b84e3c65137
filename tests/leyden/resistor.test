# resistor generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown       {leyden::resistor -w 0.69 -l 2 -width 1}          {*unknown option '-width'*accepted: -w -l -segments -origin*}
        no_value      {leyden::resistor -w 0.69 -l}                     {*option -l needs a value (0.51 to 100 um*}
        required_w    {leyden::resistor -l 2}                           {*option -w is required (one of 0.35, 0.69, 1.41, 2.85, 5.73 um)*}
        required_l    {leyden::resistor -w 0.69}                        {*option -l is required (0.51 to 100 um*}
        w_other       {leyden::resistor -w 0.7 -l 2}                    {*option -w: 0.7 is not accepted (one of 0.35, 0.69, 1.41, 2.85, 5.73 um)*}
        w_narrow      {leyden::resistor -w 0.33 -l 2}                   {*option -w: 0.33 is not accepted (one of 0.35, 0.69, 1.41, 2.85, 5.73 um)*}
        w_wide        {leyden::resistor -w 6 -l 2}                      {*option -w: 6 is not accepted (one of 0.35, 0.69, 1.41, 2.85, 5.73 um)*}
        w_grid        {leyden::resistor -w 0.691 -l 2}                  {*option -w: 0.691 is off the 0.005 um grid (one of 0.35, 0.69*}
        w_word        {leyden::resistor -w wide -l 2}                   {*option -w: 'wide' is not a length in um (one of 0.35, 0.69*}
        l_kit         {leyden::resistor -w 0.69 -l 0.5}                 {*option -l: 0.5 is outside the accepted range (0.51 to 100 um*}
        l_short       {leyden::resistor -w 0.69 -l 0.505}               {*option -l: 0.505 is outside the accepted range (0.51 to 100 um*}
        l_long        {leyden::resistor -w 0.69 -l 100.005}             {*option -l: 100.005 is outside the accepted range (0.51 to 100 um*}
        l_grid        {leyden::resistor -w 0.69 -l 2.001}               {*option -l: 2.001 is off the 0.005 um grid (0.51 to 100 um*}
        segments_zero {leyden::resistor -w 0.69 -l 2 -segments 0}       {*option -segments: 0 is outside the accepted range (an integer from 1 to 50)*}
        segments_neg  {leyden::resistor -w 0.69 -l 2 -segments -3}      {*option -segments: -3 is outside the accepted range (an integer from 1 to 50)*}
        segments_many {leyden::resistor -w 0.69 -l 2 -segments 51}      {*option -segments: 51 is outside the accepted range (an integer from 1 to 50)*}
        segments_part {leyden::resistor -w 0.69 -l 2 -segments 1.5}     {*option -segments: '1.5' is not an integer (an integer from 1 to 50)*}
        origin_short  {leyden::resistor -w 0.69 -l 2 -origin 3}         {*option -origin: '3' is not x y in um*}
        origin_grid   {leyden::resistor -w 0.69 -l 2 -origin {0 0.001}} {*option -origin: 0.001 is off the 0.005 um grid*}
    } {
        test res-option-$id "resistor refuses $id" -body {
            refused res_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Values just inside each limit, and every width, are drawn
    foreach {id call} {
        l_least       {leyden::resistor -w 0.69 -l 0.51}
        l_most        {leyden::resistor -w 0.69 -l 100}
        segments_one  {leyden::resistor -w 0.69 -l 2 -segments 1}
        segments_most {leyden::resistor -w 0.35 -l 0.51 -segments 50}
        w_0p35        {leyden::resistor -w 0.35 -l 2}
        w_0p69        {leyden::resistor -w 0.690 -l 2}
        w_1p41        {leyden::resistor -w 1.41 -l 2}
        w_2p85        {leyden::resistor -w 2.85 -l 2}
        w_5p73        {leyden::resistor -w 5.73 -l 2}
    } {
        test res-limit-$id "resistor accepts $id" -body {
            fresh res_limit_$id
            set drawn [eval $call]
            expr {"xpolyres" in [all_layers] && [fmt [dict get $drawn bbox]] eq [cell_bbox]}
        } -result 1
    }

    # Hand-computed size: the ring's 0.23 um and poly.9 round the columns,
    # each W + 0.48 apart, and two 2.16 um heads on a body of l - 0.16
    foreach {id w l segments width height} {
        one   0.35 0.51 1 3.430 6.090
        three 1.41 3.35 3 10.390 8.930
    } {
        test res-bbox-$id "resistor $id bounding box" -body {
            fresh res_bbox_$id
            set drawn [leyden::resistor -w $w -l $l -segments $segments -origin {10 20}]
            list [fmt [dict get $drawn bbox]] [cell_bbox]
        } -result [list [fmt [list 10 20 [expr {10 + $width}] [expr {20 + $height}]]] [fmt [list 10 20 [expr {10 + $width}] [expr {20 + $height}]]]]
    }

    # Pins A and B on met1 over a contact head, sub on the ring's met1, all in the bbox
    foreach segments {1 2 5} {
        test res-pins-$segments "resistor pins with $segments segments" -body {
            fresh res_pins_$segments
            set drawn [leyden::resistor -w 0.69 -l 2 -segments $segments]
            lassign [dict get $drawn bbox] bx0 by0 bx1 by1
            set found {}
            foreach pin {A B sub} {
                lassign [dict get $drawn pins $pin] x0 y0 x1 y1
                set here [layers_at $x0 $y0 $x1 $y1]
                set inside [expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}]
                set over [expr {$pin eq "sub" ? "psubdiffcont" in $here : "xpolycontact" in $here}]
                lappend found $pin $inside [expr {"metal1" in $here}] $over
            }
            set found
        } -result {A 1 1 1 B 1 1 1 sub 1 1 1}
    }

    # The segments and the two dummies are drawn, with nothing between them
    foreach segments {1 4 50} {
        test res-segments-$segments "resistor draws $segments segments and two dummies" -body {
            fresh res_segments_$segments
            set drawn [leyden::resistor -w 0.35 -l 1 -segments $segments]
            set bodies [concat [lrange [dict get $drawn dummies] 0 0] [dict get $drawn segments] [lrange [dict get $drawn dummies] 1 1]]
            set drawn_bodies 0
            set between 0
            foreach box $bodies next [lrange $bodies 1 end] {
                lassign $box x0 y0 x1 y1
                if {"xpolyres" in [layers_at $x0 $y0 $x1 $y1]} {
                    incr drawn_bodies
                }
                if {$next ne "" && "xpolyres" in [layers_at [expr {$x1 + 0.005}] $y0 [expr {[lindex $next 0] - 0.005}] $y1]} {
                    incr between
                }
            }
            lassign [dict get $drawn array] ax0 ay0 ax1 ay1
            set outside [llength [lsearch -all [concat [layers_at [expr {$ax0 - 0.47}] $ay0 [expr {$ax0 - 0.005}] $ay1] \
                [layers_at [expr {$ax1 + 0.005}] $ay0 [expr {$ax1 + 0.47}] $ay1]] xpolyres]]
            list [llength [dict get $drawn segments]] $drawn_bodies $between $outside
        } -result [list $segments [expr {$segments + 2}] 0 0]
    }

    # Joints on li1 alternate top and bottom, so the segments are in series
    test res-joints "resistor joins its segments top and bottom in turn" -body {
        fresh res_joints
        set drawn [leyden::resistor -w 0.69 -l 2 -segments 4]
        lassign [dict get $drawn array] - ay0 - ay1
        set found {}
        foreach box [lrange [dict get $drawn segments] 0 end-1] next [lrange [dict get $drawn segments] 1 end] {
            set gx0 [expr {[lindex $box 2] + 0.005}]
            set gx1 [expr {[lindex $next 0] - 0.005}]
            set top [expr {"locali" in [layers_at $gx0 [expr {$ay1 - 1}] $gx1 [expr {$ay1 - 0.9}]]}]
            set bottom [expr {"locali" in [layers_at $gx0 [expr {$ay0 + 0.9}] $gx1 [expr {$ay0 + 1}]]}]
            lappend found $top $bottom
        }
        set found
    } -result {1 0 0 1 1 0}

    test res-snap "resistor leaves the snap mode as it found it" -body {
        fresh res_snap_internal
        set internal [dict get [leyden::resistor -w 0.69 -l 2 -segments 3] bbox]
        fresh res_snap_lambda
        snap lambda
        set lambda [dict get [leyden::resistor -w 0.69 -l 2 -segments 3] bbox]
        set after [snap]
        snap internal
        list $after [expr {$internal eq $lambda}]
    } -result {lambda 1}
}
