# guard_ring generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown     {leyden::guard_ring -box {0 0 2 2} -gap 1}           {*unknown option '-gap'*accepted: -kind -box -space -width*}
        no_value    {leyden::guard_ring -kind p -box}                    {*option -box needs a value (x0 y0 x1 y1*}
        required    {leyden::guard_ring -kind p}                         {*option -box is required (x0 y0 x1 y1*}
        kind        {leyden::guard_ring -kind x -box {0 0 2 2}}          {*option -kind: 'x' is not accepted (one of p, n)*}
        box_short   {leyden::guard_ring -box {0 0 2}}                    {*option -box: '0 0 2' is not x0 y0 x1 y1*}
        box_reverse {leyden::guard_ring -box {2 0 0 2}}                  {*option -box: '2 0 0 2' is empty or reversed*}
        box_grid    {leyden::guard_ring -box {0 0 2 2.001}}              {*option -box: 2.001 is off the 0.005 um grid*}
        space_close {leyden::guard_ring -box {0 0 2 2} -space 0.265}     {*option -space: 0.265 is outside the accepted range (0.27 to 4.88 um*}
        width_thin  {leyden::guard_ring -box {0 0 2 2} -width 0.225}     {*option -width: 0.225 is outside the accepted range (0.23 to 10 um*}
    } {
        test ring-option-$id "guard_ring refuses $id" -body {
            refused ring_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    test ring-limit "guard_ring accepts the least space and width" -body {
        fresh ring_limit
        set ring [leyden::guard_ring -box {0 0 2 2} -space 0.27 -width 0.23]
        fmt [dict get $ring bbox]
    } -result [fmt {-0.5 -0.5 2.5 2.5}]

    # The ring is closed: tap, li and met1 on every side and corner, nothing inside
    foreach {kind tap contact} {p psubdiff psubdiffcont n nsubdiff nsubdiffcont} {
        test ring-closed-$kind "$kind ring is closed and contacted on four sides" -body {
            fresh ring_closed_$kind
            set ring [leyden::guard_ring -kind $kind -box {0 0 3 2}]
            lassign [dict get $ring inner] x0 y0 x1 y1
            set w 0.23
            set xm [expr {($x0 + $x1) / 2}]
            set ym [expr {($y0 + $y1) / 2}]
            set probes {}
            # Corners and the middles of the four sides
            foreach {px py} [list \
                [expr {$x0 - $w}] [expr {$y0 - $w}]  [expr {$x1}] [expr {$y0 - $w}] \
                [expr {$x0 - $w}] [expr {$y1}]       [expr {$x1}] [expr {$y1}] \
                $xm [expr {$y0 - $w}]  $xm $y1  [expr {$x0 - $w}] $ym  $x1 $ym] {
                set here [layers_at $px $py [expr {$px + $w}] [expr {$py + $w}]]
                lappend probes [expr {$tap in $here || $contact in $here}]
            }
            # Contacts in the middle of each side
            foreach {px py} [list $xm [expr {$y0 - $w}]  $xm $y1  [expr {$x0 - $w}] $ym  $x1 $ym] {
                set here [layers_at $px $py [expr {$px + $w}] [expr {$py + $w}]]
                lappend probes [expr {$contact in $here && "metal1" in $here}]
            }
            # Nothing inside but the nwell of an n ring
            lappend probes [llength [lsearch -all -inline -not [layers_at $x0 $y0 $x1 $y1] nwell]]
            set probes
        } -result {1 1 1 1 1 1 1 1 1 1 1 1 0}
    }

    test ring-n-well "n ring sits in an nwell that encloses the tap by difftap.10" -body {
        fresh ring_well
        set ring [leyden::guard_ring -kind n -box {0 0 3 2}]
        list [fmt [dict get $ring bbox]] [expr {"nwell" in [all_layers]}] [cell_bbox]
    } -result [list [fmt {-0.68 -0.68 3.68 2.68}] 1 [fmt {-0.68 -0.68 3.68 2.68}]]

    test ring-p-bbox "p ring bounding box is the box grown by space and width" -body {
        fresh ring_bbox
        set ring [leyden::guard_ring -kind p -box {1 1 4 3} -space 0.5 -width 0.3]
        list [fmt [dict get $ring bbox]] [fmt [dict get $ring inner]] [cell_bbox] [expr {"nwell" in [all_layers]}]
    } -result [list [fmt {0.2 0.2 4.8 3.8}] [fmt {0.5 0.5 4.5 3.5}] [fmt {0.2 0.2 4.8 3.8}] 0]

    test ring-pin "ring returns its B pin on met1" -body {
        fresh ring_pin
        set ring [leyden::guard_ring -box {0 0 2 2}]
        lassign [dict get $ring pins B] x0 y0 x1 y1
        expr {"metal1" in [layers_at $x0 $y0 $x1 $y1]}
    } -result 1
}
