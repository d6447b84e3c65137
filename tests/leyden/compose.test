# Composition helper tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Placement beside a reference nfet of bbox {0 0 1.15 2.23}: a second
    # nfet of 0.72 um by 1.73 um at 0.5 um on every side and alignment
    foreach {side align origin} {
        right bottom {1.65 0}
        right middle {1.65 0.25}
        right top    {1.65 0.5}
        left  bottom {-1.22 0}
        left  middle {-1.22 0.25}
        left  top    {-1.22 0.5}
        above left   {0 2.73}
        above middle {0.215 2.73}
        above right  {0.43 2.73}
        below left   {0 -2.23}
        below middle {0.215 -2.23}
        below right  {0.43 -2.23}
    } {
        test compose-place-$side-$align "place draws a mos $side of another, aligned $align" -body {
            fresh place_${side}_$align
            set reference [leyden::mos -type nfet -w 1 -nf 2]
            set placed [leyden::place {leyden::mos -type nfet -w 0.5} -beside [dict get $reference bbox] \
                -side $side -space 0.5 -align $align]
            lassign [dict get $placed pins G] x0 y0 x1 y1
            list [fmt [dict get $placed origin]] [fmt [dict get $placed bbox]] \
                [expr {[cell_bbox] eq [fmt [leyden::union [dict get $reference bbox] [dict get $placed bbox]]]}] \
                [expr {"metal1" in [layers_at $x0 $y0 $x1 $y1]}]
        } -result [list [fmt $origin] [fmt [list {*}$origin [expr {[lindex $origin 0] + 0.72}] [expr {[lindex $origin 1] + 1.73}]]] 1 1]
    }

    test compose-place-round "place rounds a middle down to the grid" -body {
        fresh place_round
        set placed [leyden::place {leyden::mos -type nfet -w 0.5} -beside {0 0 1 1.005} -side right -space 0.5]
        fmt [dict get $placed bbox]
    } -result [fmt {1.5 -0.365 2.22 1.365}]

    # nmos_pair's bbox is its ring's, which reaches left of and below its
    # origin, so the origin is found from a probe and not from the box
    test compose-place-pair "place puts an nmos_pair's ring box above a mos" -body {
        fresh place_pair_alone
        lassign [dict get [leyden::nmos_pair -w 1 -nf 4 -pattern ABBA] bbox] ax0 ay0 ax1 ay1
        fresh place_pair
        set reference [leyden::mos -type nfet -w 1 -nf 2]
        set placed [leyden::place {leyden::nmos_pair -w 1 -nf 4 -pattern ABBA} -beside [dict get $reference bbox] \
            -side above -space 1 -align left]
        list [expr {[fmt [dict get $placed bbox]] eq [fmt [list 0 3.23 [expr {$ax1 - $ax0}] [expr {3.23 + $ay1 - $ay0}]]]}] \
            [expr {[fmt [dict get $placed origin]] eq [fmt [list [expr {-$ax0}] [expr {3.23 - $ay0}]]]}] \
            [expr {$ax0 < 0 && $ay0 < 0}] \
            [expr {[cell_bbox] eq [fmt [leyden::union [dict get $reference bbox] [dict get $placed bbox]]]}]
    } -result {1 1 1 1}

    # Refusals name the option, or come from the generator, and draw nothing
    foreach {id call pattern} {
        side        {leyden::place {leyden::mos -w 1} -beside {0 0 1 1} -side up}                 {place: option -side: 'up' is not accepted (one of right, above, left, below)}
        align       {leyden::place {leyden::mos -w 1} -beside {0 0 1 1} -side right -align left}  {place: option -align: 'left' does not go with -side right (one of bottom, middle, top)}
        align_above {leyden::place {leyden::mos -w 1} -beside {0 0 1 1} -side above -align top}   {place: option -align: 'top' does not go with -side above (one of left, middle, right)}
        no_box      {leyden::place {leyden::mos -w 1} -side right}                                {place: option -beside is required (x0 y0 x1 y1*}
        box_short   {leyden::place {leyden::mos -w 1} -beside {0 0 1}}                            {place: option -beside: '0 0 1' is not x0 y0 x1 y1*}
        box_reverse {leyden::place {leyden::mos -w 1} -beside {1 0 0 1}}                          {place: option -beside: '1 0 0 1' is empty or reversed*}
        space       {leyden::place {leyden::mos -w 1} -beside {0 0 1 1} -space -0.5}              {place: option -space: -0.5 is outside the accepted range (0 to 1000 um*}
        empty_call  {leyden::place {} -beside {0 0 1 1}}                                          {place: the call '' is not a command}
        no_bbox     {leyden::place {list} -beside {0 0 1 1}}                                      {place: the call 'list' returned no bbox}
        no_origin   {leyden::place {leyden::guard_ring -box {0 0 1 1}} -beside {0 0 1 1}}         {guard_ring: unknown option '-origin'*}
        generator   {leyden::place {leyden::mos -w 0.1} -beside {0 0 1 1}}                        {mos: option -w: 0.1 is outside the accepted range*}
    } {
        test compose-place-refuse-$id "place refuses $id" -body {
            refused place_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    test compose-place-unlock "a refused probe leaves every layer unlocked" -body {
        fresh place_unlock
        catch {leyden::place {leyden::mos -w 0.1} -beside {0 0 1 1}}
        box values 0 0 100 100
        paint m1
        all_layers
    } -result metal1

    # Wires from a 2 um by 0.5 um pin, centre (1, 0.25), to the point
    # (5, 3), bent at (5, 0.25): the vias under the pin's centre, and the
    # wire on its own metal along both legs
    foreach {pin layer vias found metal} {
        m1 m2 {via1}           {via1}           metal2
        m1 m3 {via1 via2}      {via1 via2}      metal3
        m1 m4 {via1 via2 via3} {via1 via2 via3} metal4
        m2 m3 {via2}           {via2}           metal3
        m2 m4 {via2 via3}      {via2 via3}      metal4
        m3 m4 {via3}           {via3}           metal4
        m4 m1 {via1 via2 via3} {via1 via2 via3} metal1
        m3 m2 {via2}           {via2}           metal2
        m2 m2 {}               {metal2}         metal2
    } {
        test compose-wire-$pin-$layer "wire from a $pin pin on $layer" -body {
            fresh wire_${pin}_$layer
            box values 0um 0um 2um 0.5um
            paint $pin
            set wire [leyden::wire -from {0 0 2 0.5} -from_layer $pin -to {5 3} -layer $layer]
            set boxes [dict get $wire boxes]
            set drawn [lsort [lmap name [dict keys $boxes] {expr {[string match via* $name] ? $name : [continue]}}]]
            set centres [lmap name $drawn {
                lassign [lindex [dict get $boxes $name] 0] x0 y0 x1 y1
                fmt [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] [expr {$x1 - $x0}]]
            }]
            list $drawn $centres [lsort [layers_at 0.995 0.245 1.005 0.255]] \
                [expr {$metal in [layers_at 3 0.245 3.01 0.255]}] [expr {$metal in [layers_at 4.995 1.5 5.005 1.51]}]
        } -result [list $vias [lmap via $vias {fmt [list 1 0.25 [dict get {via1 0.26 via2 0.28 via3 0.32} $via]]}] $found 1 1]
    }

    # The legs are the layer's least width, and each end is covered by half of it
    foreach {layer width} {m1 0.14 m2 0.14 m3 0.3 m4 0.3} {
        test compose-wire-width-$layer "wire on $layer is [format %g $width] um wide" -body {
            fresh wire_width_$layer
            set wire [leyden::wire -from {1 0.25} -to {5 3} -layer $layer]
            lmap box [dict get $wire boxes $layer] {fmt $box}
        } -result [list \
            [fmt [list [expr {1 - $width / 2}] [expr {0.25 - $width / 2}] [expr {5 + $width / 2}] [expr {0.25 + $width / 2}]]] \
            [fmt [list [expr {5 - $width / 2}] [expr {0.25 - $width / 2}] [expr {5 + $width / 2}] [expr {3 + $width / 2}]]]]
    }

    test compose-wire-vh "a wire bent vh runs up first" -body {
        fresh wire_vh
        set wire [leyden::wire -from {1 0.25} -to {5 3} -layer m2 -width 0.2 -bend vh]
        lmap box [dict get $wire boxes m2] {fmt $box}
    } -result [list [fmt {0.9 0.15 1.1 3.1}] [fmt {0.9 2.9 5.1 3.1}]]

    test compose-wire-straight "a wire between level boxes is one straight leg" -body {
        fresh wire_straight
        set wire [leyden::wire -from {0 0 2 0.5} -from_layer m1 -to {4 0 6 0.5} -to_layer m1 -layer m1]
        list [dict keys [dict get $wire boxes]] [lmap box [dict get $wire boxes m1] {fmt $box}] [fmt [dict get $wire bbox]]
    } -result [list m1 [list [fmt {0.93 0.18 5.07 0.32}]] [fmt {0.93 0.18 5.07 0.32}]]

    # Pads: the pin's metal along the pin's long side, the others square and
    # enclosing every via by the kit's rule beyond Magic's contact
    proc encloses {outer inner margin} {
        lassign $outer ox0 oy0 ox1 oy1
        lassign $inner ix0 iy0 ix1 iy1
        set x [expr {min($ix0 - $ox0, $ox1 - $ix1)}]
        set y [expr {min($iy0 - $oy0, $oy1 - $iy1)}]
        return [expr {max($x, $y) >= $margin - 1e-9 && min($x, $y) >= -1e-9}]
    }

    test compose-wire-enclosure "pads enclose the vias of an m1 to m4 stack" -body {
        fresh wire_enclosure
        set boxes [dict get [leyden::wire -from {0 0 2 0.5} -from_layer m1 -to {5 3} -layer m4] boxes]
        set found {}
        foreach {via below above low high} {
            via1 m1 m2 0.03 0.03
            via2 m2 m3 0.045 0.025
            via3 m3 m4 0.03 0.005
        } {
            set cut [lindex [dict get $boxes $via] 0]
            set pad_below [lindex [dict get $boxes $below] end]
            set pad_above [lindex [dict get $boxes $above] end]
            lappend found $via [encloses $pad_below $cut $low] [encloses $pad_above $cut $high]
        }
        lappend found [fmt [lindex [dict get $boxes m1] 0]]
    } -result [list via1 1 1 via2 1 1 via3 1 1 [fmt {0.84 0.12 1.16 0.38}]]

    test compose-wire-along "the pad on a box's metal grows along y when asked" -body {
        fresh wire_along
        set boxes [dict get [leyden::wire -from {0 0 0.5 2} -from_layer m1 -to {5 3} -layer m2 -along y] boxes]
        fmt [lindex [dict get $boxes m1] 0]
    } -result [fmt {0.12 0.84 0.38 1.16}]

    test compose-wire-around "the pad on a narrow met3 pin holds m3.4 on every side" -body {
        fresh wire_around
        set boxes [dict get [leyden::wire -from {0 0 2 0.3} -from_layer m3 -to {5 3} -layer m2] boxes]
        list [fmt [lindex [dict get $boxes m3] 0]] [fmt [lindex [dict get $boxes via2] 0]]
    } -result [list [fmt {0.835 -0.015 1.165 0.315}] [fmt {0.86 0.01 1.14 0.29}]]

    test compose-wire-area "pads between the ends meet their area rules" -body {
        fresh wire_area
        set boxes [dict get [leyden::wire -from {0 0 2 0.5} -from_layer m1 -to {5 3} -layer m4] boxes]
        set found {}
        foreach {metal area} {m2 0.0676 m3 0.24} {
            lassign [lindex [dict get $boxes $metal] 0] x0 y0 x1 y1
            lappend found $metal [expr {($x1 - $x0) * ($y1 - $y0) >= $area - 1e-9}]
        }
        set found
    } -result {m2 1 m3 1}

    test compose-wire-short "a stack at one point pads the wire's metal to its area rule" -body {
        fresh wire_short
        set boxes [dict get [leyden::wire -from {0 0} -from_layer m1 -to {0 0} -layer m4] boxes]
        list [lmap box [dict get $boxes m4] {fmt $box}] [lsort [layers_at -0.005 -0.005 0.005 0.005]]
    } -result [list [list [fmt {-0.15 -0.15 0.15 0.15}] [fmt {-0.245 -0.245 0.245 0.245}]] {via1 via2 via3}]

    test compose-wire-settings "wire puts the snap mode and the box back" -body {
        fresh wire_settings
        snap lambda
        box values 10 20 30 40
        leyden::wire -from {1 0.25} -to {5 3} -layer m2
        set found [list [snap] [box values]]
        snap internal
        set found
    } -result {lambda {10 20 30 40}}

    # Refusals name the argument and draw nothing
    foreach {id call pattern} {
        layer_high    {leyden::wire -from {0 0} -to {1 1} -layer m5}                          {wire: option -layer: 'm5' is not accepted (one of m1, m2, m3, m4)}
        layer_low     {leyden::wire -from {0 0} -to {1 1} -layer li}                          {wire: option -layer: 'li' is not accepted (one of m1, m2, m3, m4)}
        layer_none    {leyden::wire -from {0 0} -to {1 1}}                                    {wire: option -layer is required (one of m1, m2, m3, m4)}
        from_layer    {leyden::wire -from {0 0 1 1} -from_layer m0 -to {1 1} -layer m2}      {wire: option -from_layer: 'm0' is not accepted (one of m1, m2, m3, m4)}
        to_layer      {leyden::wire -from {0 0} -to {1 1 2 2} -to_layer metal5 -layer m2}    {wire: option -to_layer: 'metal5' is not accepted (one of m1, m2, m3, m4)}
        box_layer     {leyden::wire -from {0 0 1 1} -to {2 2} -layer m2}                      {wire: option -from_layer is required with a box (one of m1, m2, m3, m4)}
        from_short    {leyden::wire -from {0 0 1} -to {1 1} -layer m2}                        {wire: option -from: '0 0 1' is not a point x y or a box x0 y0 x1 y1*}
        from_reverse  {leyden::wire -from {1 0 0 1} -from_layer m1 -to {1 1} -layer m2}      {wire: option -from: '1 0 0 1' is empty or reversed*}
        to_grid       {leyden::wire -from {0 0} -to {1 0.001} -layer m2}                      {wire: option -to: 0.001 is off the 0.005 um grid*}
        to_text       {leyden::wire -from {0 0} -to {a b} -layer m2}                          {wire: option -to: 'a' is not a length in um*}
        to_missing    {leyden::wire -from {0 0} -layer m2}                                    {wire: option -to is required (a point x y or a box*}
        width_layer   {leyden::wire -from {0 0} -to {1 1} -layer m3 -width 0.2}               {wire: option -width: 0.2 is below the least width of m3 (0.3 um, rule m3.1)}
        width_thin    {leyden::wire -from {0 0} -to {1 1} -layer m1 -width 0.1}               {wire: option -width: 0.1 is outside the accepted range (0.14 to 100 um*}
        bend          {leyden::wire -from {0 0} -to {1 1} -layer m2 -bend hh}                 {wire: option -bend: 'hh' is not accepted (one of hv, vh)}
        along         {leyden::wire -from {0 0} -to {1 1} -layer m2 -along z}                 {wire: option -along: 'z' is not accepted (one of x, y)}
        unknown       {leyden::wire -from {0 0} -to {1 1} -layer m2 -via 1}                   {wire: unknown option '-via' (accepted: -from -to -layer -from_layer -to_layer -width -bend -along)}
    } {
        test compose-wire-refuse-$id "wire refuses $id" -body {
            refused wire_$id $call
        } -match glob -result [list 1 0 $pattern]
    }
}
