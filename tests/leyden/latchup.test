# Tap strip and ring reach tests

namespace eval leyden_test {
    namespace import ::tcltest::*

    # A ring whose contacts would lie beyond ring_reach of its box is refused
    foreach {id call pattern} {
        far   {leyden::guard_ring -kind n -box {0 0 40 40} -space 19.635 -width 2.09} {*option -space: 19.635 is outside the accepted range (0.27 to 4.88 um*}
        wide  {leyden::guard_ring -kind p -box {0 0 40 40} -space 12.04 -width 10}    {*option -space: 12.04 is outside the accepted range (0.27 to 4.88 um*}
        past  {leyden::guard_ring -kind p -box {0 0 40 40} -space 4.885}              {*option -space: 4.885 is outside the accepted range (0.27 to 4.88 um*}
    } {
        test latchup-ring-$id "guard_ring refuses $id" -body {
            refused ring_$id $call
        } -match glob -result [list 1 0 $pattern]
    }

    # A wide ring keeps its contacts near its inner edge, 0.12 um in from
    # it, and a narrow ring in its middle: no contact just inside that
    # offset, a contact just beyond it
    foreach {id width offset} {
        narrow 0.29 0.06
        wide   10   0.12
    } {
        test latchup-ring-contact-$id "guard_ring's contacts in a $id ring" -body {
            fresh ring_contact_$id
            set ring [leyden::guard_ring -kind p -box {0 0 40 40} -space 4.88 -width $width]
            set x0 [lindex [dict get $ring inner] 0]
            lmap d {-0.01 0.01} {
                set x [expr {$x0 - $offset - $d - 0.005}]
                expr {"psubdiffcont" in [layers_at $x 20 [expr {$x + 0.005}] 20.005]}
            }
        } -result {0 1}
    }

    # Strips where the ring cannot reach the middle of the diffusion, and
    # none where it can, so small devices stay as they were
    foreach {id call strips} {
        mos_tall   {leyden::mos -type pfet -w 58.095 -l 5.915 -nf 6}                     some
        mos_wide   {leyden::mos -type nfet -w 100 -l 0.15 -nf 100}                        some
        mos_long   {leyden::mos -type nfet -w 30 -l 100 -nf 3}                            some
        mos_short  {leyden::mos -type pfet -w 17 -l 5.915 -nf 40}                         none
        mos_small  {leyden::mos -type pfet -w 2 -l 0.15 -nf 1}                            none
        pair_long  {leyden::nmos_pair -w 39.47 -l 0.15 -nf 88 -pattern {ABBA BAAB}}       some
        pair_tall  {leyden::nmos_pair -w 36.31 -l 0.47 -nf 84 -pattern {BAB AAB BAA BAB}} some
        pair_wide  {leyden::nmos_pair -w 1 -l 0.15 -nf 200 -pattern ABBA}                 none
        pair_small {leyden::nmos_pair -w 2 -l 1 -nf 8 -pattern {ABBA BAAB}}               none
        mirror_big {leyden::pmos_mirror -w 30 -l 2 -lc 1 -branches {ref 3 out 4} -pattern BABABAB} some
        nmirror_big {leyden::nmos_mirror -w 30 -l 2 -lc 1 -branches {ref 3 out 4} -pattern BABABAB} some
    } {
        test latchup-strips-$id "tap strips of $id" -body {
            fresh strips_$id
            set drawn [eval $call]
            expr {[llength [dict get $drawn strips]] > 0 ? "some" : "none"}
        } -result $strips
    }

    # Strips in a pair's rows lie mirrored about each row's middle, so both
    # devices keep their common centroid
    foreach {id call} {
        long {leyden::nmos_pair -w 39.47 -l 0.15 -nf 88 -pattern {ABBA BAAB}}
        tall {leyden::nmos_pair -w 36.31 -l 0.47 -nf 84 -pattern {BAB AAB BAA BAB}}
    } {
        test latchup-pair-symmetry-$id "pair strips of $id are mirrored" -body {
            fresh symmetry_$id
            set drawn [leyden::nmos_pair {*}[lrange $call 1 end]]
            set odd 0
            foreach diff [dict get $drawn diffs] {
                lassign $diff x0 y0 x1 y1
                set middle [expr {($x0 + $x1) / 2.0}]
                set mine [lsort -real [lmap box [dict get $drawn strips] {
                    expr {[lindex $box 1] >= $y0 - 0.001 && [lindex $box 3] <= $y1 + 0.001 ? ([lindex $box 0] + [lindex $box 2]) / 2.0 - $middle : [continue]}
                }]]
                foreach a $mine b [lreverse $mine] {
                    if {abs($a + $b) > 0.001} {
                        incr odd
                    }
                }
            }
            set sums {}
            foreach device {A B} {
                set xs [lmap p [dict get $drawn fingers $device] {lindex $p 0}]
                lappend sums [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            }
            list $odd [expr {abs([lindex $sums 0] - [lindex $sums 1]) < 0.001}]
        } -result {0 1}
    }

    # The upper ends of the documented ranges draw
    foreach {id call} {
        tg_nf50      {leyden::switch_tg -nf 50}
        boot_nf50    {leyden::switch_boot -nf 50}
        boot_cunit30 {leyden::switch_boot -cunits 4 -cunit 30}
        mim_unit30   {leyden::mim_array -caps {ca 4 cb 4} -pattern {ABBA BAAB} -unit 30}
        pair_nf200   {leyden::nmos_pair -w 1 -l 0.15 -nf 200 -pattern ABBA}
    } {
        test latchup-upper-$id "$id draws inside its bounding box" -body {
            fresh upper_$id
            set drawn [eval $call]
            lassign [dict get $drawn bbox] bx0 by0 bx1 by1
            if {[dict exists $drawn well]} {
                lassign [leyden::union [dict get $drawn bbox] [dict get $drawn well]] bx0 by0 bx1 by1
            }
            lassign [cell_bbox] cx0 cy0 cx1 cy1
            expr {$cx0 >= $bx0 - 0.001 && $cy0 >= $by0 - 0.001 && $cx1 <= $bx1 + 0.001 && $cy1 <= $by1 + 0.001}
        } -result 1
    }
}
