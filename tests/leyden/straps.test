# Strap boxes returned by the row generators

namespace eval leyden_test {
    namespace import ::tcltest::*

    # Every strap box is met2 along its whole length, and every pin lies
    # at the left end of its net's first strap
    foreach {id call counts} {
        pair_1row {leyden::nmos_pair -w 1 -nf 4 -pattern ABBA}                                   {DA 1 DB 1 GA 1 GB 1 S 2}
        pair_2row {leyden::nmos_pair -w 1 -nf 8 -pattern {ABBA BAAB}}                            {DA 2 DB 2 GA 2 GB 2 S 4}
        nmirror   {leyden::nmos_mirror -w 1 -branches {ref 2 out 4} -pattern {BAB BAB}}           {D_out 2 D_ref 2 G 2 GC 2 M_out 2 M_ref 2 S 2}
        pmirror   {leyden::pmos_mirror -w 1 -branches {ref 3 out 4} -pattern BABABAB}             {D_out 1 D_ref 1 G 1 GC 1 M_out 1 M_ref 1 S 1}
        tg        {leyden::switch_tg -wn 1 -wp 2}                                                 {A 2 CK 3 CKB 3 Z 2 vdd 1 vss 1}
        tg_bank   {leyden::switch_tg -count 3 -nf 2}                                             {A1 2 A2 2 A3 2 CK 2 CKB 2 Z1 2 Z2 2 Z3 2 vdd 1 vss 1}
    } {
        test straps-$id "$id returns its straps on met2 with the pins at their left ends" -body {
            fresh straps_$id
            set drawn [eval $call]
            set found {}
            set counts {}
            foreach net [lsort [dict keys [dict get $drawn straps]]] {
                set boxes [dict get $drawn straps $net]
                lappend counts $net [llength $boxes]
                set metal 1
                foreach box $boxes {
                    lassign $box x0 y0 x1 y1
                    foreach x [list $x0 [expr {($x0 + $x1) / 2}] [expr {$x1 - 0.005}]] {
                        if {"metal2" ni [layers_at $x $y0 [expr {$x + 0.005}] $y1]} {
                            set metal 0
                        }
                    }
                }
                set pin 1
                if {[dict exists $drawn pins $net]} {
                    lassign [dict get $drawn pins $net] px0 py0 px1 py1
                    lassign [lindex $boxes 0] x0 y0 x1 y1
                    set pin [expr {abs($px0 - $x0) < 0.001 && abs($py0 - $y0) < 0.001 && abs($py1 - $y1) < 0.001 && $px1 <= $x1}]
                }
                lappend found $net $metal $pin
            }
            list $counts $found
        } -result [list $counts [join [lmap {net count} $counts {list $net 1 1}]]]
    }

    # Straps of rows joined by spines run out over the spines
    test straps-over-spines "the straps of a two-row mirror all end past its spines" -body {
        fresh straps_spines
        set drawn [leyden::nmos_mirror -w 1 -branches {ref 2 out 4} -pattern {BAB BAB}]
        set ends {}
        foreach boxes [dict values [dict get $drawn straps]] {
            foreach box $boxes {
                lappend ends [lindex $box 2]
            }
        }
        set end [lindex $ends 0]
        lassign [lindex [dict get $drawn diffs] 0] - - dx1
        lassign [lindex [dict get $drawn straps S] 0] - y0 - y1
        list [llength [lsort -unique -real $ends]] [expr {"metal3" in [layers_at $dx1 $y0 $end $y1]}]
    } -result {1 1}
}
