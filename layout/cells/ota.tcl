# OTA, a folded cascode with a switched-capacitor CMFB

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin ota

# Rows from the top: the pfet mirror with the replica MPCD at its right;
# the tail mirror, the input pair and MNCD; the two switch banks beside
# the sinks, with the CMFB capacitors under the banks and RN and RP at
# the right. A p-tap ring keeps difftap.11 from an nwell and difftap.3
# from another p-tap ring, since abutting rings would bring their
# contacts too close.
set well_gap [leyden::rule difftap.11]
set tap_gap [leyden::rule difftap.3]

# A via-wide box on a strap at x, and at either end of the strap
proc on_strap {strap x} {
    lassign $strap x0 y0 x1 y1
    if {$x - 0.13 < $x0 - 1e-6 || $x + 0.13 > $x1 + 1e-6} {
        error "ota: x = $x is off the strap $strap"
    }
    return [list [format %.3f [expr {$x - 0.13}]] $y0 [format %.3f [expr {$x + 0.13}]] $y1]
}
proc left_end {strap} {
    return [on_strap $strap [expr {[lindex $strap 0] + 0.13}]]
}
proc right_end {strap} {
    return [on_strap $strap [expr {[lindex $strap 2] - 0.13}]]
}
proc strap {drawn net {which 0}} {
    return [lindex [dict get $drawn straps $net] $which]
}


# A box whose lower left corner is x y, for place to align a result's top
# left corner on
proc corner {x y} {
    return [list $x $y [format %.3f [expr {$x + 0.005}]] [format %.3f [expr {$y + 0.005}]]]
}


# The part of a mos gate bar that a via may land on: the via's height up
# from the bar's lower edge, so that it overhangs away from the drain strap
proc gate_landing {device} {
    lassign [dict get $device pins G] x0 y0 x1
    return [list $x0 $y0 $x1 [format %.3f [expr {$y0 + 0.26}]]]
}

# A mos in a guard ring of its kind, the ring's top left corner at x y;
# the result's bbox is the ring's
proc ringed_mos {type w l nf x y} {
    set kind [dict get {nfet p pfet n} $type]
    set margin [expr {[leyden::rule difftap.3] + 0.23 + ($kind eq "n" ? [leyden::rule difftap.10] : 0)}]
    set device [leyden::place [list leyden::mos -type $type -w $w -l $l -nf $nf] \
        -beside [corner [expr {$x + $margin}] [expr {$y - $margin}]] -side below -align left]
    set ring [leyden::guard_ring -kind $kind -box [dict get $device bbox]]
    dict set device ring $ring
    dict set device bbox [dict get $ring bbox]
    return $device
}

# Tie a ring's left side to a strap of its supply
proc tie_left {strap ring} {
    lassign [dict get $ring bbox] x0
    set inset [expr {0.115 + ([dict get $ring kind] eq "n" ? [leyden::rule difftap.10] : 0)}]
    set x [format %.3f [expr {$x0 + $inset}]]
    leyden::wire -from [left_end $strap] -from_layer m2 -to [list $x [leyden::middle $strap y]] -to_layer m1 -layer m2
}

# A point on a ring's side, on the middle of its contacts
proc ring_point {ring side at} {
    lassign $ring x0 y0 x1 y1 kind
    set inset [expr {0.145 + ($kind eq "n" ? [leyden::rule difftap.10] : 0)}]
    switch -- $side {
        left   { return [list [format %.3f [expr {$x0 + $inset}]] $at] }
        right  { return [list [format %.3f [expr {$x1 - $inset}]] $at] }
        bottom { return [list $at [format %.3f [expr {$y0 + $inset}]]] }
        top    { return [list $at [format %.3f [expr {$y1 - $inset}]]] }
    }
}

# Top mirror: A and B feed the folding nodes fn and fp and drive outn and
# outp, R is the diode that ntop feeds, T feeds the tail. With T first
# and R last, the straps of each output and each folding node have one
# bias net for a neighbour on one side and the other side's on the other.
# The 23 units allow one row only. A and B match to the second moment.
set top [leyden::pmos_mirror -w $ota(wp) -l $ota(lp) -lc $ota(lpc) \
    -branches [list T $ota(ut) A $ota(up) B $ota(up) R 1] -pattern BCCBBCCBCABDBACBCCBBCCB -diode R]
lassign [dict get $top bbox] px0 ty0 tx1 ty1

# MPCD right of the top mirror, their nwells joined
set mpcd [ringed_mos pfet $ota(wp) $ota(lpc) 2 $tx1 $ty1]

# Tail mirror, with D away from the middle so that D and T also match to
# the second moment, and the input pair right of it
set tail [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list D $ota(ut) T $ota(ud)] -pattern BBABBBBABB -diode D] \
    -beside [dict get $top bbox] -side below -space $well_gap -align left]
lassign [dict get $tail bbox] - ly0 lx1 ly1
set pair [leyden::place [list leyden::nmos_pair -w $ota(win) -l $ota(lin) -nf $ota(nfin) -pattern ABBA] \
    -beside [dict get $tail bbox] -side right -space $tap_gap -align bottom]

# MNCD right of the pair, at the top of the row
set mncd [ringed_mos nfet $ota(wn) $ota(lnc) 2 [expr {[lindex [dict get $pair bbox] 2] + $tap_gap}] $ly1]

# The switch banks under the tail, phi2 at the left, so that the sinks'
# gates beside phi1 face no output. Their tops are nwell, so they keep
# only difftap.11 from the tail's p-tap ring. The columns of each bank,
# with the nets of A and Z:
#   phi1: Sp1 crpb dt,   Sp0 crpt vocm, Sn0 crnt vocm, Sn1 crnb dt
#   phi2: Sp2 crpt outp, Sp3 crpb cmfb, Sn3 crnb cmfb, Sn2 crnt outn
# Each bank repeats one column with its A and Z spines at its right, so
# the p and n halves of phi2 see the same neighbours: Z1 (outp) stands
# beside Sp3's cmfb, and Z3 (cmfb) beside Sn2's outn.
set bank [list leyden::switch_tg -wn $ota(swn) -wp $ota(swp) -l 0.15 -nf 1 -count 4]
set phi2 [leyden::place $bank -beside [corner $px0 [expr {$ly0 - $well_gap}]] -side below -align left]
set phi1 [leyden::place $bank -beside [dict get $phi2 bbox] -side right -space $tap_gap -align top]
set column(phi1) {crpb dt crpt vocm crnt vocm crnb dt}
set column(phi2) {crpt outp crpb cmfb crnb cmfb crnt outn}

# The pin of a bank that carries a net, the nth if several do, and its
# spine and straps
proc bank_pin {bank net {nth 0}} {
    global column
    set found {}
    set k 1
    foreach {a z} $column($bank) {
        if {$a eq $net} {
            lappend found A$k
        }
        if {$z eq $net} {
            lappend found Z$k
        }
        incr k
    }
    return [lindex $found $nth]
}
proc spine {bank net {nth 0}} {
    upvar #0 $bank drawn
    return [dict get $drawn spines [bank_pin $bank $net $nth]]
}
proc bank_strap {bank net {nth 0}} {
    upvar #0 $bank drawn
    return [lindex [dict get $drawn straps [bank_pin $bank $net $nth]] 0]
}

# Join the banks' nwells, which lie closer than nwell.2a
lassign [dict get $phi2 rings n] - wy0 wx0
lassign [dict get $phi1 rings n] wx1 - - wy1
leyden::paint_box nwell [list $wx0 $wy0 $wx1 $wy1]

# Sinks right of the banks, two rows under the tail and the pair
set sinks [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list A $ota(un) B $ota(un)] -pattern {ABABBA BABAAB}] \
    -beside [corner [expr {[lindex [dict get $phi1 bbox] 2] + $tap_gap}] [expr {$ly0 - $tap_gap}]] -side below -align left]
lassign [dict get $sinks bbox] sx0 sy0 sx1 sy1

# RN and RP right of the sinks, level with their bottom
set rn [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rnl) -segments $ota(rns)] \
    -beside [dict get $sinks bbox] -side right -space $tap_gap -align bottom]
set rp [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rpl) -segments $ota(rps)] \
    -beside [dict get $rn bbox] -side right -space $tap_gap -align bottom]

# CMFB capacitors under the banks, one between two spines of a bank: the
# left spine runs down into the plate, the right one reaches the sheet on
# met4 (or the other way round). Every capm keeps capm.11 below the foot
# of the banks' A spines, which reach lowest.
#   CCp under phi2's Z1 (outp, plate) and Z2 (cmfb, sheet)
#   CCn under phi2's Z3 (cmfb, sheet) and Z4 (outn, plate)
#   CRp under phi1's A1 (crpb, plate) and A2 (crpt, sheet)
#   CRn under phi1's A3 (crnt, sheet) and A4 (crnb, plate)
# Each pair is mirrored about the middle of its two sheet spines, and the
# sheet's edge lies on the sheet spine's centre.
set plate [expr {$ota(cunit) + 2 * [leyden::rule capm.3]}]
set margin [leyden::rule capm.3]
set foot [lindex [spine phi1 crpb] 1]
set capm_top [expr {$foot - [leyden::rule capm.11]}]
set plate_y [format %.3f [expr {$capm_top + $margin - $plate}]]
if {$plate_y < $sy0} {
    error "ota: the CMFB capacitors reach [format %.3f [expr {$sy0 - $plate_y}]] um below the sinks"
}
proc cap_pair {bank left_sheet right_sheet} {
    global plate margin plate_y ota
    set x [expr {[leyden::middle [spine $bank {*}$left_sheet] x] + $margin - $plate}]
    set left [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [format %.3f $x] $plate_y]]
    set x [expr {[leyden::middle [spine $bank {*}$right_sheet] x] - $margin}]
    set right [leyden::mim_plain -units 1 -unit $ota(cunit) -origin [list [format %.3f $x] $plate_y]]
    return [list $left $right]
}
lassign [cap_pair phi2 {cmfb 0} {cmfb 1}] ccp ccn
lassign [cap_pair phi1 crpt crnt] crp crn

# Plate spines run down into their plates, sheet spines reach their
# sheets through a via3 at their foot and a met4 leg
proc plate_spine {spine cap} {
    lassign $spine x0 y0 x1
    set y [format %.3f [expr {[lindex [dict get $cap bbox] 3] - 0.3}]]
    leyden::paint_box m3 [list $x0 $y $x1 $y0]
}
proc sheet_spine {spine cap} {
    lassign $spine x0 y0 x1
    set foot [list $x0 $y0 $x1 [format %.3f [expr {$y0 + 0.5}]]]
    set y [format %.3f [expr {[lindex [dict get $cap cap] 3] - 0.3}]]
    leyden::wire -from $foot -from_layer m3 -to [list [leyden::middle $foot x] $y] -layer m4 -width 0.33 -along y
}
plate_spine [spine phi2 outp] $ccp
sheet_spine [spine phi2 cmfb 0] $ccp
sheet_spine [spine phi2 cmfb 1] $ccn
plate_spine [spine phi2 outn] $ccn
plate_spine [spine phi1 crpb] $crp
sheet_spine [spine phi1 crpt] $crp
sheet_spine [spine phi1 crnt] $crn
plate_spine [spine phi1 crnb] $crn

# cmfb: a met4 bar joins the sensing sheets at their middle, and a met2
# run from the axis between them joins the sinks' lower G strap, under
# both refresh plates alike. The run starts at phi2's left edge, so that
# it passes under both sensing plates too, with as much of it beyond CCp
# as there is beyond CCn before the refresh plates.
set sheet_p [dict get $ccp cap]
set sheet_n [dict get $ccn cap]
set y_bar [leyden::middle $sheet_p y]
set axis [format %.3f [expr {([lindex $sheet_p 2] + [lindex $sheet_n 0]) / 2.0}]]
leyden::wire -from [list [lindex $sheet_p 2] $y_bar] -to [list [lindex $sheet_n 0] $y_bar] -layer m4 -width 0.5
set gate [strap $sinks G 1]
set y_run [leyden::middle $gate y]
set run_left [format %.3f [expr {[lindex [dict get $phi2 bbox] 0] + 0.15}]]
leyden::wire -from [list $run_left $y_run] -to [left_end $gate] -to_layer m2 -layer m2 -width 0.28
leyden::wire -from [list $axis $y_run] -from_layer m2 -to [list $axis $y_bar] -layer m4

# Top mirror: S to its ring, and MPCD's ring to the mirror's on met1
tie_left [strap $top S] [dict create kind n bbox [dict get $top bbox]]
set y [leyden::middle [dict get $mpcd bbox] y]
leyden::wire -from [ring_point [concat [dict get $top bbox] n] right $y] \
    -to [ring_point [concat [dict get $mpcd bbox] n] left $y] -layer m1

# Folding nodes up from the pair's drains to the top mirror's middles
lassign [dict get $pair bbox] qx0
set x_fn [format %.3f [expr {$qx0 + 3.0}]]
set x_fp [format %.3f [expr {$qx0 + 4.0}]]
leyden::wire -from [on_strap [strap $top M_A] $x_fn] -from_layer m2 -to [on_strap [strap $pair DA] $x_fn] -to_layer m2 -layer m3
leyden::wire -from [on_strap [strap $top M_B] $x_fp] -from_layer m2 -to [on_strap [strap $pair DB] $x_fp] -to_layer m2 -layer m3

# Tail: the tail mirror's output across to the pair's source; S to the
# rings of the tail and the sinks
set x_tail [format %.3f [expr {[lindex [strap $tail D_T] 2] - 0.4}]]
set x_source [format %.3f [expr {[lindex [strap $pair S] 0] + 0.4}]]
leyden::wire -from [on_strap [strap $tail D_T] $x_tail] -from_layer m2 \
    -to [on_strap [strap $pair S] $x_source] -to_layer m2 -layer m3 -width 0.5 -bend vh
tie_left [strap $tail S] [dict create kind p bbox [dict get $tail bbox]]
tie_left [strap $sinks S] [dict create kind p bbox [dict get $sinks bbox]]

# pcas: the tail's cascode gates down to the sinks', and over the pair on
# met4, clear of the folding nodes and of the tail's run to the pair, to
# MNCD, a diode
set x_pcas [format %.3f [expr {$sx0 + 3.0}]]
leyden::wire -from [on_strap [strap $tail GC] $x_pcas] -from_layer m2 -to [on_strap [strap $sinks GC] $x_pcas] -to_layer m2 -layer m3
set x [format %.3f [expr {[lindex [strap $tail GC] 2] - 2.0}]]
leyden::wire -from [on_strap [strap $tail GC] $x] -from_layer m2 -to [gate_landing $mncd] -to_layer m1 -layer m4
leyden::wire -from [dict get $mncd pins D] -from_layer m1 -to [dict get $mncd pins G] -to_layer m1 -layer m1

# ncas: the top mirror's cascode gates across to MPCD, a diode
leyden::wire -from [right_end [strap $top GC]] -from_layer m2 -to [gate_landing $mpcd] -to_layer m1 -layer m2
leyden::wire -from [dict get $mpcd pins D] -from_layer m1 -to [dict get $mpcd pins G] -to_layer m1 -layer m1

# A spine's met3 run on to a strap outside its bank
proc spine_to {spine strap layer} {
    set x [leyden::middle $spine x]
    lassign $spine - y0 - y1
    lassign $strap - sy0
    set end [expr {$sy0 > $y1 ? $y1 : $y0}]
    leyden::wire -from [on_strap $strap $x] -from_layer $layer -to [list $x $end] -layer m3
}

# dt: T's drain to the tail diode and on to both dt gates of phi1
set dt [spine phi1 dt 0]
set x [leyden::middle $dt x]
leyden::wire -from [on_strap [strap $top D_T] $x] -from_layer m2 -to [on_strap [strap $tail G] $x] -to_layer m2 -layer m3
spine_to $dt [strap $tail G] m2
spine_to [spine phi1 dt 1] [strap $tail G] m2

# vocm: the middle two gates of phi1 joined on met2
leyden::wire -from [right_end [bank_strap phi1 vocm 0]] -from_layer m2 \
    -to [left_end [bank_strap phi1 vocm 1]] -to_layer m2 -layer m2

# Outputs: phi2's outer Z spines up to the top mirror's drains, and the
# top mirror's drains down to the sinks' drains in their top row, each
# over the middle of a unit of its own branch
foreach branch {B A} net {outp outn} {
    spine_to [spine phi2 $net] [strap $top D_$branch] m2
    set x [format %.3f [lindex [dict get $sinks units $branch] 0 0]]
    leyden::wire -from [on_strap [strap $top D_$branch] $x] -from_layer m2 \
        -to [on_strap [strap $sinks D_$branch] $x] -to_layer m2 -layer m3
}

# Refresh nets: met4 tracks over the tail from phi1's A spine to phi2's.
# Every A spine of both banks rises to the same height, and every track
# runs across both banks, so that each refresh net crosses the same
# spines and the outputs' spines alike. crpb and crpt lie below crnt and
# crnb, so each top-plate track has its own bottom-plate track beside it.
# The pitch leaves m4.2 between a track and the area pad of a via beside it.
set track 0.8
set rise [expr {$ly0 + 1.5}]
set nets {crpb crpt crnt crnb}
set span [list [expr {[lindex [dict get $phi2 bbox] 0] + 0.15}] [lindex [dict get $phi1 bbox] 2]]
set tip [format %.3f [expr {$rise + ([llength $nets] - 1) * $track + 0.4}]]
foreach bank {phi1 phi2} {
    foreach net $nets {
        lassign [spine $bank $net] x0 - x1 y1
        leyden::paint_box m3 [list $x0 $y1 $x1 $tip]
    }
}

# phi1's second vocm spine rises with them, so that crnt and crnb have a
# spine between them as crpb and crpt have dt's
lassign [spine phi1 vocm 1] x0 - x1 y1
leyden::paint_box m3 [list $x0 $y1 $x1 $tip]

foreach net $nets k {0 1 2 3} {
    set y [format %.3f [expr {$rise + $k * $track}]]
    leyden::wire -from [list [lindex $span 0] $y] -to [list [lindex $span 1] $y] -layer m4
    foreach bank {phi1 phi2} {
        lassign [spine $bank $net] x0 - x1
        leyden::wire -from [list $x0 [format %.3f [expr {$y - 0.2}]] $x1 [format %.3f [expr {$y + 0.2}]]] \
            -from_layer m3 -to [list [leyden::middle [spine $bank $net] x] $y] -layer m4 -along y
    }
}

# vdd: the top mirror's S to each bank's vdd strap; from MPCD's ring
# across and down to RP's far end, which shorter units leave right of MPCD
foreach bank {phi1 phi2} {
    set supply [lindex [dict get [set $bank] straps vdd] 0]
    set x [format %.3f [expr {[lindex $supply 0] + 1.2}]]
    leyden::wire -from [on_strap [strap $top S] $x] -from_layer m2 -to [on_strap $supply $x] -to_layer m2 -layer m3
}
leyden::wire -from [ring_point [concat [dict get $mpcd bbox] n] right [leyden::middle [dict get $mpcd bbox] y]] -from_layer m1 \
    -to [dict get $rp pins A] -to_layer m1 -layer m2

# Replica resistors: rn from MNCD's source down to RN, RN's far end to its
# ring; rp from RP's far end up to MPCD's source, on met3 across vdd
leyden::wire -from [dict get $mncd pins S] -from_layer m1 -to [dict get $rn pins A] -to_layer m1 -layer m2 -width 0.32
lassign [dict get $rn bbox] nx0 ny0
leyden::wire -from [dict get $rn pins B] -from_layer m1 -to [list [leyden::middle [dict get $rn pins B] x] [format %.3f [expr {$ny0 + 0.115}]]] -layer m1
leyden::wire -from [dict get $rp pins B] -from_layer m1 -to [dict get $mpcd pins S] -to_layer m1 -layer m3 -bend vh

# Join the p-tap rings on met1 across their gaps
proc link {lower upper x} {
    set y0 [format %.3f [expr {[lindex $lower 3] - 0.115}]]
    set y1 [format %.3f [expr {[lindex $upper 1] + 0.115}]]
    leyden::wire -from [list $x $y0] -to [list $x $y1] -layer m1
}
proc link_across {left right y} {
    set x0 [format %.3f [expr {[lindex $left 2] - 0.115}]]
    set x1 [format %.3f [expr {[lindex $right 0] + 0.115}]]
    leyden::wire -from [list $x0 $y] -to [list $x1 $y] -layer m1
}
set y [leyden::middle [dict get $pair bbox] y]
link_across [dict get $tail bbox] [dict get $pair bbox] $y
link_across [dict get $pair bbox] [dict get $mncd bbox] [leyden::middle [dict get $mncd bbox] y]
link [dict get $sinks bbox] [dict get $tail bbox] [format %.3f [expr {$sx0 + 8.0}]]
link [dict get $sinks bbox] [dict get $pair bbox] [format %.3f [expr {$qx0 + 8.0}]]
set y [leyden::middle [dict get $phi1 rings p] y]
link_across [dict get $phi2 rings p] [dict get $phi1 rings p] $y
link_across [dict get $phi1 rings p] [dict get $sinks bbox] $y
link_across [dict get $sinks bbox] [dict get $rn bbox] [format %.3f [expr {$sy0 + 0.115}]]
link_across [dict get $rn bbox] [dict get $rp bbox] [format %.3f [expr {$sy0 + 0.115}]]

# Pins on met2
set labels [list \
    vdd   [left_end [strap $top S]] \
    vss   [left_end [strap $tail S]] \
    inp   [dict get $pair pins GA] \
    inn   [dict get $pair pins GB] \
    outp  [left_end [strap $sinks D_B]] \
    outn  [left_end [strap $sinks D_A]] \
    vocm  [left_end [bank_strap phi1 vocm]] \
    phi1  [dict get $phi1 pins CK] \
    phi2  [dict get $phi2 pins CK] \
    ntop  [left_end [strap $top G]] \
    ncas  [left_end [strap $top GC]] \
    pcas  [left_end [strap $tail GC]] \
]
foreach {name box} $labels {
    leyden::label_pin $name m2 $box
}

leyden::cell_end ota
