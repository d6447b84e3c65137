# mos generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors: the call stops, names the option and its range, and draws nothing
    foreach {id call pattern} {
        unknown      {leyden::mos -type nfet -w 1 -width 2}   {*unknown option '-width'*accepted: -type -w -l -nf -origin*}
        no_value     {leyden::mos -type nfet -w}              {*option -w needs a value (0.42 to 100 um*}
        required     {leyden::mos -type nfet -l 0.15}         {*option -w is required (0.42 to 100 um*}
        off_grid     {leyden::mos -w 1.002}                   {*option -w: 1.002 is off the 0.005 um grid (0.42 to 100 um*}
        not_number   {leyden::mos -w wide}                    {*option -w: 'wide' is not a length in um (0.42 to 100 um*}
        l_short      {leyden::mos -w 1 -l 0.145}              {*option -l: 0.145 is outside the accepted range (0.15 to 100 um*}
        l_long       {leyden::mos -w 1 -l 100.005}            {*option -l: 100.005 is outside the accepted range (0.15 to 100 um*}
        w_narrow     {leyden::mos -w 0.415}                   {*option -w: 0.415 is outside the accepted range (0.42 to 100 um*}
        w_wide       {leyden::mos -w 100.005}                 {*option -w: 100.005 is outside the accepted range (0.42 to 100 um*}
        nf_zero      {leyden::mos -w 1 -nf 0}                 {*option -nf: 0 is outside the accepted range (an integer from 1 to 100)*}
        nf_many      {leyden::mos -w 1 -nf 101}               {*option -nf: 101 is outside the accepted range (an integer from 1 to 100)*}
        nf_fraction  {leyden::mos -w 1 -nf 1.5}               {*option -nf: '1.5' is not an integer (an integer from 1 to 100)*}
        type         {leyden::mos -type nmos -w 1}            {*option -type: 'nmos' is not accepted (one of nfet, pfet)*}
        origin_short {leyden::mos -w 1 -origin 3}             {*option -origin: '3' is not x y in um*}
        origin_grid  {leyden::mos -w 1 -origin {0 0.001}}     {*option -origin: 0.001 is off the 0.005 um grid*}
    } {
        test mos-option-$id "mos refuses $id" -body {
            refused opt_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Values just inside each limit are drawn
    foreach {id call} {
        l_least  {leyden::mos -w 1 -l 0.15}
        w_least  {leyden::mos -w 0.42}
        nf_one   {leyden::mos -w 1 -nf 1}
        nf_most  {leyden::mos -w 0.42 -nf 100}
    } {
        test mos-limit-$id "mos accepts $id" -body {
            fresh limit_$id
            set device [eval $call]
            expr {[llength [all_layers]] > 0 && [dict exists $device bbox]}
        } -result 1
    }

    # Hand-computed size: width 2 x 0.285 + nf L + (nf - 1) 0.28, height W + 1.23
    foreach {id type w l nf width height} {
        n1 nfet 1.0 0.15 1 0.720 2.230
        n4 nfet 1.0 0.5  4 3.410 2.230
        p3 pfet 2.0 0.35 3 2.180 3.230
    } {
        test mos-bbox-$id "mos $id bounding box" -body {
            fresh bbox_$id
            set device [leyden::mos -type $type -w $w -l $l -nf $nf -origin {10 20}]
            set extent [dict get $device bbox]
            if {[dict exists $device well]} {
                set extent [leyden::union $extent [dict get $device well]]
            }
            list [fmt [dict get $device bbox]] [expr {[fmt $extent] eq [cell_bbox]}]
        } -result [list [fmt [list 10 20 [expr {10 + $width}] [expr {20 + $height}]]] 1]
    }

    # Pins D, G and S lie on met1 inside the bounding box
    test mos-pins "mos returns its pins on met1" -body {
        fresh pins
        set device [leyden::mos -type nfet -w 1 -l 0.15 -nf 4]
        lassign [dict get $device bbox] bx0 by0 bx1 by1
        set found {}
        foreach pin [lsort [dict keys [dict get $device pins]]] {
            lassign [dict get $device pins $pin] x0 y0 x1 y1
            set inside [expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}]
            set metal [expr {"metal1" in [layers_at $x0 $y0 $x1 $y1]}]
            lappend found $pin $inside $metal
        }
        set found
    } -result {D 1 1 G 1 1 S 1 1}

    # A pfet has its own nwell, at least nwell.1 wide and enclosing the diffusion by difftap.8
    test mos-pfet-well "pfet nwell encloses the diffusion" -body {
        fresh well
        set device [leyden::mos -type pfet -w 0.42 -l 0.15]
        lassign [dict get $device well] wx0 wy0 wx1 wy1
        lassign [dict get $device diff] dx0 dy0 dx1 dy1
        set enclose [expr {min($dx0 - $wx0, $dy0 - $wy0, $wx1 - $dx1, $wy1 - $dy1)}]
        list [expr {$enclose >= 0.18 - 1e-9}] [expr {$wx1 - $wx0 >= 0.84 - 1e-9}] [expr {$wy1 - $wy0 >= 0.84 - 1e-9}]
    } -result {1 1 1}

    test mos-nfet-no-well "nfet draws no nwell" -body {
        fresh nowell
        set device [leyden::mos -type nfet -w 1]
        list [dict exists $device well] [expr {"nwell" in [all_layers]}]
    } -result {0 0}
}
