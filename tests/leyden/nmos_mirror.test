# nmos_mirror generator tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Option errors
    foreach {id call pattern} {
        unknown     {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern BAB -type nfet}  {nmos_mirror: unknown option '-type' (accepted: -w -l -lc -branches -pattern -diode -origin)}
        no_value    {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern}             {nmos_mirror: option -pattern needs a value*}
        required    {leyden::nmos_mirror -branches {r 1 o 2} -pattern BAB}              {nmos_mirror: option -w is required (0.42 to 100 um*}
        w_narrow    {leyden::nmos_mirror -w 0.415 -branches {r 1 o 2} -pattern BAB}    {nmos_mirror: option -w: 0.415 is outside the accepted range (0.42 to 100 um*}
        l_short     {leyden::nmos_mirror -w 1 -l 0.145 -branches {r 1 o 2} -pattern BAB} {nmos_mirror: option -l: 0.145 is outside the accepted range (0.15 to 100 um*}
        lc_grid     {leyden::nmos_mirror -w 1 -lc 0.502 -branches {r 1 o 2} -pattern BAB} {nmos_mirror: option -lc: 0.502 is off the 0.005 um grid*}
        one         {leyden::nmos_mirror -w 1 -branches {r 2} -pattern AA}              {nmos_mirror: option -branches: 'r 2' is not name and unit count pairs for two or more*}
        counts      {leyden::nmos_mirror -w 1 -branches {r 1 o 4} -pattern BAB}         {nmos_mirror: option -pattern: branch o (B) has 2 units in the pattern and 4 asked for}
        centroid    {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern ABB}         {nmos_mirror: option -pattern: branch r (A) is not common-centroid*}
        centroid_2d {leyden::nmos_mirror -w 1 -branches {r 2 o 4} -pattern {BAB BBA}}   {nmos_mirror: option -pattern: branch r (A) is not common-centroid*}
        letter      {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern BCB}         {nmos_mirror: option -pattern: 'C' in row 1 names no branch (accepted: A, B for r, o)}
        ragged      {leyden::nmos_mirror -w 1 -branches {r 2 o 4} -pattern {BAB BABB}}  {nmos_mirror: option -pattern: row 2 'BABB' has 4 units, the first row 3}
        diode       {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern BAB -diode x} {nmos_mirror: option -diode: 'x' names no branch (accepted: r, o, or - for none)}
        diode_name  {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern BAB -diode 2r} {nmos_mirror: option -diode: '2r' is not accepted (a name of letters, digits and _, or - for none)}
        diode_empty {leyden::nmos_mirror -w 1 -branches {r 1 o 2} -pattern BAB -diode {}} {nmos_mirror: option -diode: '' is not accepted (a name of letters, digits and _, or - for none)}
    } {
        test nmirror-option-$id "nmos_mirror refuses $id" -body {
            refused nmirror_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # Draw the two-row OTA sink of the samples, smaller, for the tests below
    fresh nmirror_two_rows
    variable nmirror [leyden::nmos_mirror -w 1 -l 1 -lc 0.5 -branches {ref 2 out 4} -pattern {BAB BAB}]

    test nmirror-ratio "each branch has the units asked for" -body {
        variable nmirror
        list [llength [dict get $nmirror units ref]] [llength [dict get $nmirror units out]]
    } -result {2 4}

    test nmirror-centroid "every branch's centroid is the mirror's centre in x and y" -body {
        variable nmirror
        set all [concat {*}[dict values [dict get $nmirror units]]]
        set cx [expr {[tcl::mathop::+ {*}[lmap p $all {lindex $p 0}]] / [llength $all]}]
        set cy [expr {[tcl::mathop::+ {*}[lmap p $all {lindex $p 1}]] / [llength $all]}]
        set found {}
        dict for {branch points} [dict get $nmirror units] {
            set mx [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / [llength $points]}]
            set my [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]] / [llength $points]}]
            lappend found $branch [expr {abs($mx - $cx) <= 0.005 && abs($my - $cy) <= 0.005}]
        }
        set found
    } -result {ref 1 out 1}

    test nmirror-order "units of each row follow the pattern, top row first" -body {
        variable nmirror
        set rows {}
        foreach diff [dict get $nmirror diffs] {
            lassign $diff x0 y0 x1 y1
            set units {}
            dict for {branch points} [dict get $nmirror units] {
                foreach point $points {
                    lassign $point x y
                    if {$y > $y0 && $y < $y1} {
                        lappend units [list $x [expr {$branch eq "ref" ? "A" : "B"}]]
                    }
                }
            }
            lappend rows [join [lmap unit [lsort -real -index 0 $units] {lindex $unit 1}] ""]
        }
        set rows
    } -result {BAB BAB}

    test nmirror-dummies "every row has an nfet dummy finger at both ends" -body {
        variable nmirror
        set found {}
        foreach point [dict get $nmirror dummies] {
            lassign $point x y
            lappend found [expr {"nmos" in [layers_at $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]]}]
        }
        set found
    } -result {1 1 1 1}

    test nmirror-pins "every net's pin is on met2 inside the bbox, the ring's on met1" -body {
        variable nmirror
        lassign [dict get $nmirror bbox] bx0 by0 bx1 by1
        set found {}
        foreach pin [lsort [dict keys [dict get $nmirror pins]]] {
            lassign [dict get $nmirror pins $pin] x0 y0 x1 y1
            set layer [expr {$pin eq "B" ? "metal1" : "metal2"}]
            set inside [expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}]
            lappend found $pin [expr {$inside && $layer in [layers_at $x0 $y0 $x1 $y1]}]
        }
        set found
    } -result {B 1 D_out 1 D_ref 1 G 1 GC 1 M_out 1 M_ref 1 S 1}

    # The ring is the outermost shape: p-tap at every corner, contacted on
    # met1 in the middle of every side, and no nwell anywhere
    test nmirror-ring "the mirror sits in a closed p-tap ring in the substrate" -body {
        variable nmirror
        lassign [dict get $nmirror bbox] x0 y0 x1 y1
        set w 0.23
        set xm [expr {($x0 + $x1) / 2}]
        set ym [expr {($y0 + $y1) / 2}]
        set probes [list [expr {[cell_bbox] eq [fmt [dict get $nmirror bbox]]}]]
        foreach {px py} [list $x0 $y0  [expr {$x1 - $w}] $y0  $x0 [expr {$y1 - $w}]  [expr {$x1 - $w}] [expr {$y1 - $w}]] {
            set here [layers_at $px $py [expr {$px + $w}] [expr {$py + $w}]]
            lappend probes [expr {"psubdiff" in $here || "psubdiffcont" in $here}]
        }
        foreach {px py} [list $xm $y0  $xm [expr {$y1 - $w}]  $x0 $ym  [expr {$x1 - $w}] $ym] {
            set here [layers_at $px $py [expr {$px + $w}] [expr {$py + $w}]]
            lappend probes [expr {"psubdiffcont" in $here && "metal1" in $here}]
        }
        lappend probes [expr {"nwell" in [all_layers]}]
    } -result {1 1 1 1 1 1 1 1 1 0}

    test nmirror-snap "nmos_mirror leaves the snap mode as it found it" -body {
        fresh nmirror_snap
        snap lambda
        leyden::nmos_mirror -w 1 -branches {ref 1 out 2} -pattern BAB
        set mode [snap]
        snap internal
        set mode
    } -result lambda

    # The drain strap next to each row, and the middle strap next to it,
    # come in turn in the order of -branches and in reverse, whichever
    # branch comes first; a third row goes back to the first order
    foreach {id branches pattern near} {
        ref_first {ref 2 out 4} {BAB BAB}     {D_ref M_ref D_out M_out}
        out_first {out 4 ref 2} {ABA ABA}     {D_out M_out D_ref M_ref}
        three     {ref 3 out 6} {BAB BAB BAB} {D_ref M_ref D_out M_out D_ref M_ref}
    } {
        test nmirror-strap-turn-$id "nmos_mirror $branches turns its strap order row by row" -body {
            fresh nmirror_turn_$id
            set drawn [leyden::nmos_mirror -w 1 -branches $branches -pattern $pattern]
            set names [dict keys $branches]
            set found {}
            foreach diff [dict get $drawn diffs] {
                lassign $diff - y0 - y1
                set above {}
                set below {}
                foreach name $names {
                    foreach strap [dict get $drawn straps D_$name] {
                        if {[lindex $strap 1] > $y1 && [lindex $strap 1] - $y1 < 2} {
                            lappend above [list D_$name [lindex $strap 1]]
                        }
                    }
                    foreach strap [dict get $drawn straps M_$name] {
                        if {[lindex $strap 3] < $y0 && $y0 - [lindex $strap 3] < 2} {
                            lappend below [list M_$name [lindex $strap 3]]
                        }
                    }
                }
                lappend found [lindex [lsort -real -index 1 $above] 0 0] [lindex [lsort -real -decreasing -index 1 $below] 0 0]
            }
            set found
        } -result $near
    }

    # A diode branch's drains join the G strap: a via1 on it at every
    # unit of that branch and at no other, and no drain strap of its own;
    # the other branches keep theirs
    foreach {id diode pattern} {
        ref  ref {BAB BAB}
        out  out {BAB BAB}
        none -   {BAB BAB}
    } {
        test nmirror-diode-$id "nmos_mirror -diode $diode" -body {
            fresh nmirror_diode_$id
            set drawn [leyden::nmos_mirror -w 1 -branches {ref 2 out 4} -pattern $pattern -diode $diode]
            set found {}
            dict for {branch points} [dict get $drawn units] {
                set joined 0
                foreach point $points {
                    lassign $point x y
                    set below [lmap strap [dict get $drawn straps G] {expr {[lindex $strap 3] < $y ? $strap : [continue]}}]
                    lassign [lindex [lsort -real -index 3 $below] end] - y0 - y1
                    if {"via1" in [layers_at [expr {$x - 0.05}] $y0 [expr {$x + 0.05}] $y1]} {
                        incr joined
                    }
                }
                lappend found $branch $joined [dict exists $drawn pins D_$branch] [dict exists $drawn straps D_$branch]
            }
            set found
        } -result [dict get {
            ref  {ref 2 0 0 out 0 1 1}
            out  {ref 0 1 1 out 4 0 0}
            none {ref 0 1 1 out 0 1 1}
        } $id]
    }

    # The pfet mirror drawn by the same code keeps its n-tap ring and nwell
    test nmirror-pfet-ring "pmos_mirror still sits in an n-tap ring in its nwell" -body {
        fresh nmirror_pfet
        set drawn [leyden::pmos_mirror -w 1 -branches {ref 1 out 2} -pattern BAB]
        set here [all_layers]
        list [expr {"nwell" in $here}] [expr {"nsubdiffcont" in $here}] [expr {"psubdiffcont" in $here}] \
            [expr {"pmos" in $here}] [expr {"nmos" in $here}]
    } -result {1 1 0 1 0}
}
