# OTA, a folded cascode with a switched-capacitor CMFB

source sizing/integrator.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin ota

# Rows from the top: the pfet mirror; the input pair and the tail mirror;
# the replica MNCD and the sinks; RN, the eight transmission gates, the
# replica MPCD and RP. A p-tap ring keeps difftap.11 from an nwell and
# difftap.3 from another p-tap ring, since abutting rings would bring
# their contacts too close.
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

# Centre of a box along an axis, on the grid
proc middle {box axis} {
    lassign $box x0 y0 x1 y1
    set value [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# A box whose lower left corner is x y, for place to align a result's top
# left corner on
proc corner {x y} {
    return [list $x $y [format %.3f [expr {$x + 0.005}]] [format %.3f [expr {$y + 0.005}]]]
}

# A band of a box across y (a wire meets a box at its centre)
proc band {box y} {
    lassign $box x0 - x1
    return [list $x0 [format %.3f [expr {$y - 0.15}]] $x1 [format %.3f [expr {$y + 0.15}]]]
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
    leyden::wire -from [left_end $strap] -from_layer m2 -to [list $x [middle $strap y]] -to_layer m1 -layer m2
}

# Top mirror: A and B feed the folding nodes fn and fp and drive outn and
# outp, R is the diode that ntop feeds, T feeds the tail. With T first
# and R last, the straps of each output and each folding node have one
# bias net for a neighbour on one side and the other side's on the other.
set top [leyden::pmos_mirror -w $ota(wp) -l $ota(lp) -lc $ota(lpc) \
    -branches [list T $ota(ut) A $ota(up) B $ota(up) R 1] -pattern BCBCBACDCABCBCB -diode R]
set px0 [lindex [dict get $top bbox] 0]

# Input pair and tail mirror
set pair [leyden::place [list leyden::nmos_pair -w $ota(win) -l $ota(lin) -nf $ota(nfin) -pattern ABBA] \
    -beside [dict get $top bbox] -side below -space $well_gap -align left]
set tail [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list D $ota(ut) T $ota(ud)] -pattern BBAABB -diode D] \
    -beside [dict get $pair bbox] -side right -space $tap_gap -align top]

# MNCD under the pair and the sinks under the tail
set mncd [ringed_mos nfet $ota(wn) $ota(lnc) 2 $px0 [expr {[lindex [dict get $pair bbox] 1] - $tap_gap}]]
set sinks [leyden::place [list leyden::nmos_mirror -w $ota(wn) -l $ota(ln) -lc $ota(lnc) \
    -branches [list A $ota(un) B $ota(un)] -pattern ABBAABBA] \
    -beside [corner [expr {[lindex [dict get $mncd bbox] 2] + $tap_gap}] [expr {[lindex [dict get $tail bbox] 1] - $tap_gap}]] \
    -side below -align left]
set sinks_bottom [lindex [dict get $sinks bbox] 1]

# Bottom row: RN, the switches, MPCD and RP, their tops level
set row_top [expr {$sinks_bottom - $well_gap}]
set rn [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rnl) -segments $ota(rns)] \
    -beside [corner $px0 [expr {$sinks_bottom - $tap_gap}]] -side below -align left]

# Switches of each side, left to right, with their clock and the nets
# of A and Z. Neighbours that share a net or a clock are joined straight
# across on met2.
set order {
    Sn1 phi1 crnb dt
    Sn3 phi2 crnb cmfb
    Sn2 phi2 crnt outn
    Sn0 phi1 crnt vocm
    Sp0 phi1 crpt vocm
    Sp2 phi2 crpt outp
    Sp3 phi2 crpb cmfb
    Sp1 phi1 crpb dt
}
set switch [list leyden::switch_tg -wn $ota(swn) -wp $ota(swp) -l 0.15 -nf 1]
set beside [corner [expr {[lindex [dict get $rn bbox] 2] + $well_gap}] $row_top]
set previous {}
foreach {name clock a z} $order {
    if {$previous eq ""} {
        set drawn [leyden::place $switch -beside $beside -side below -align left]
    } else {
        set drawn [leyden::place $switch -beside [dict get $tg($previous) bbox] -side right -align top]
    }
    set tg($name) $drawn
    set net($name) [dict create CK $clock A $a Z $z]
    if {$previous ne ""} {
        foreach pin {A Z CK} {
            if {[dict get $net($name) $pin] eq [dict get $net($previous) $pin]} {
                leyden::wire -from [strap $tg($previous) $pin] -from_layer m2 -to [strap $drawn $pin] -to_layer m2 -layer m2
            }
        }
        foreach supply {vdd vss} {
            leyden::wire -from [strap $tg($previous) $supply] -from_layer m2 -to [strap $drawn $supply] -to_layer m2 -layer m2
        }
    }
    set previous $name
}
set mpcd [ringed_mos pfet $ota(wp) $ota(lpc) 2 [expr {[lindex [dict get $tg(Sp1) bbox] 2] + 0.3}] [expr {$sinks_bottom - $tap_gap}]]
set rp [leyden::place [list leyden::resistor -w $ota(rw) -l $ota(rpl) -segments $ota(rps)] \
    -beside [corner [expr {[lindex [dict get $mpcd bbox] 2] + $well_gap}] [expr {$sinks_bottom - $tap_gap}]] -side below -align left]

# Every met3 run down to a switch lands at the left ends of its straps,
# at most one run a switch, so that no two runs meet
foreach name [array names net] {
    set x($name) [middle [left_end [strap $tg($name) A]] x]
}

# Strap levels shared by every switch: Z of the pfet row and the lowest A
set z_up [middle [strap $tg(Sn1) Z 0] y]
set a_low [middle [strap $tg(Sn1) A 1] y]

# CMFB capacitors over the resistors: the sensing one at the top, its
# sheet level with Z, the refresh one at the bottom, its sheet level with
# the lowest A
set capacitor [list leyden::mim_plain -units 1 -unit $ota(cunit)]
set plate [expr {$ota(cunit) + 2 * [leyden::rule capm.3]}]
set row_bottom [lindex [dict get $tg(Sn1) bbox] 1]
foreach side {n p} resistor [list $rn $rp] {
    lassign [dict get $resistor bbox] rx0 - rx1
    set cx [format %.3f [expr {round(($rx0 + $rx1 - $plate) / 2.0 / 0.005) * 0.005}]]
    set cc($side) [leyden::place $capacitor -beside [corner $cx [expr {$row_top - 0.14}]] -side below -align left]
    set cr($side) [leyden::place $capacitor -beside [corner $cx [expr {$row_bottom + 0.14 + $plate}]] -side below -align left]
}

# Top mirror: S to its ring
tie_left [strap $top S] [dict create kind n bbox [dict get $top bbox]]

# Folding nodes down to the pair's drains
set x_fn [format %.3f [expr {$px0 + 3.0}]]
set x_fp [format %.3f [expr {$px0 + 4.0}]]
leyden::wire -from [on_strap [strap $top M_A] $x_fn] -from_layer m2 -to [on_strap [strap $pair DA] $x_fn] -to_layer m2 -layer m3
leyden::wire -from [on_strap [strap $top M_B] $x_fp] -from_layer m2 -to [on_strap [strap $pair DB] $x_fp] -to_layer m2 -layer m3

# Tail: the tail mirror's output to the pair's source; its S to the ring
leyden::wire -from [left_end [strap $tail D_T]] -from_layer m2 -to [right_end [strap $pair S]] -to_layer m2 -layer m3 -width 0.5
tie_left [strap $tail S] [dict create kind p bbox [dict get $tail bbox]]
tie_left [strap $sinks S] [dict create kind p bbox [dict get $sinks bbox]]

# dt: T's drain to the tail diode and to the refresh switches of both sides
leyden::wire -from [on_strap [strap $top D_T] $x(Sn1)] -from_layer m2 -to [left_end [strap $tg(Sn1) Z]] -to_layer m2 -layer m3
leyden::wire -from [on_strap [strap $top D_T] $x(Sp1)] -from_layer m2 -to [on_strap [strap $tail G] $x(Sp1)] -to_layer m2 -layer m3
leyden::wire -from [on_strap [strap $tail G] $x(Sp1)] -from_layer m2 -to [left_end [strap $tg(Sp1) Z]] -to_layer m2 -layer m3

# Outputs: the top mirror's drains to the sinks' drains and the sensing
# switches, and down to the sensing capacitors' bottom plates: outn from
# the sinks' drain strap, outp from that strap run out right of the sinks,
# which end short of RP when the cascodes are shorter
foreach branch {A B} name {Sn2 Sp2} {
    leyden::wire -from [on_strap [strap $top D_$branch] $x($name)] -from_layer m2 -to [on_strap [strap $sinks D_$branch] $x($name)] -to_layer m2 -layer m3
    leyden::wire -from [on_strap [strap $sinks D_$branch] $x($name)] -from_layer m2 -to [left_end [strap $tg($name) Z]] -to_layer m2 -layer m3
}
proc plate_top {capacitor x} {
    set y1 [lindex [dict get $capacitor bbox] 3]
    return [list [format %.3f [expr {$x - 0.15}]] [format %.3f [expr {$y1 - 0.3}]] [format %.3f [expr {$x + 0.15}]] $y1]
}
set outn [strap $sinks D_A]
set xc [format %.3f [expr {max([middle [dict get $cc(n) bbox] x], [lindex $outn 0] + 0.5)}]]
leyden::wire -from [on_strap $outn $xc] -from_layer m2 -to [plate_top $cc(n) $xc] -to_layer m3 -layer m3
set outp [strap $sinks D_B]
set xc [format %.3f [expr {[lindex [dict get $cc(p) bbox] 2] - 0.3}]]
set point [list $xc [middle $outp y]]
leyden::wire -from [right_end $outp] -from_layer m2 -to $point -layer m2
leyden::wire -from $point -from_layer m2 -to [plate_top $cc(p) $xc] -to_layer m3 -layer m3

# pcas: the tail's cascode gates to the sinks' and to MNCD, a diode
leyden::wire -from [on_strap [strap $tail GC] $x(Sp0)] -from_layer m2 -to [on_strap [strap $sinks GC] $x(Sp0)] -to_layer m2 -layer m3
leyden::wire -from [left_end [strap $sinks GC]] -from_layer m2 -to [gate_landing $mncd] -to_layer m1 -layer m2
leyden::wire -from [dict get $mncd pins D] -from_layer m1 -to [dict get $mncd pins G] -to_layer m1 -layer m1

# ncas: the top mirror's cascode gates to MPCD, a diode
set x_ncas [middle [dict get $mpcd pins G] x]
leyden::wire -from [on_strap [strap $top GC] $x_ncas] -from_layer m2 -to [gate_landing $mpcd] -to_layer m1 -layer m3
leyden::wire -from [dict get $mpcd pins D] -from_layer m1 -to [dict get $mpcd pins G] -to_layer m1 -layer m1

# cmfb: the sinks' gates to the sense switches on met3, and on met4 the
# sensing capacitors' sheets to those switches
leyden::wire -from [on_strap [strap $sinks G] $x(Sn3)] -from_layer m2 -to [left_end [strap $tg(Sn3) Z]] -to_layer m2 -layer m3
leyden::wire -from [band [dict get $cc(n) pins T] $z_up] -from_layer m4 -to [left_end [strap $tg(Sn3) Z]] -to_layer m2 -layer m4
leyden::wire -from [left_end [strap $tg(Sn3) Z]] -from_layer m2 -to [left_end [strap $tg(Sp3) Z]] -to_layer m2 -layer m4
leyden::wire -from [left_end [strap $tg(Sp3) Z]] -from_layer m2 -to [band [dict get $cc(p) pins T] $z_up] -to_layer m4 -layer m4

# Refresh capacitors: top plates on met4 to crnt and crpt, bottom plates
# to crnb from the left on met3 and to crpb from the right on met2
leyden::wire -from [band [dict get $cr(n) pins T] $a_low] -from_layer m4 -to [left_end [strap $tg(Sn2) A 1]] -to_layer m2 -layer m4
leyden::wire -from [band [dict get $cr(p) pins T] $a_low] -from_layer m4 -to [left_end [strap $tg(Sp2) A 1]] -to_layer m2 -layer m4
leyden::wire -from [band [dict get $cr(n) pins B] $a_low] -from_layer m3 -to [left_end [strap $tg(Sn1) A 1]] -to_layer m2 -layer m3
set x_crpb [format %.3f [expr {[lindex [dict get $cr(p) cap] 0] - 0.34}]]
leyden::wire -from [right_end [strap $tg(Sp1) A 1]] -from_layer m2 -to [list $x_crpb $a_low] -to_layer m3 -layer m2

# Clocks on met4: phi1 along the inverter nfets' CK straps, phi2 along
# the inverter pfets'
leyden::wire -from [left_end [strap $tg(Sn1) CK 1]] -from_layer m2 -to [left_end [strap $tg(Sp0) CK 1]] -to_layer m2 -layer m4
leyden::wire -from [left_end [strap $tg(Sp0) CK 1]] -from_layer m2 -to [left_end [strap $tg(Sp1) CK 1]] -to_layer m2 -layer m4
leyden::wire -from [left_end [strap $tg(Sn2) CK 0]] -from_layer m2 -to [left_end [strap $tg(Sp2) CK 0]] -to_layer m2 -layer m4

# vdd: the top mirror's S to the switches, and from the last switch to
# MPCD's ring and RP
leyden::wire -from [on_strap [strap $top S] $x(Sn0)] -from_layer m2 -to [left_end [strap $tg(Sn0) vdd]] -to_layer m2 -layer m3
set supply [strap $tg(Sp1) vdd]
set y_vdd [middle $supply y]
leyden::wire -from [right_end $supply] -from_layer m2 -to [dict get $rp pins A] -to_layer m1 -layer m2
lassign [dict get $mpcd ring bbox] mx0 my0
set x_tie [format %.3f [expr {$mx0 + 0.5}]]
leyden::wire -from [list $x_tie $y_vdd] -to [list $x_tie [format %.3f [expr {$my0 + [leyden::rule difftap.10] + 0.115}]]] -to_layer m1 -layer m2

# vss: the last switches to the resistors' rings, RN's ring up to the sinks' ring
set supply [strap $tg(Sn1) vss]
lassign [dict get $rn bbox] - ny0 nx1
leyden::wire -from [left_end $supply] -from_layer m2 -to [list [format %.3f [expr {$nx1 - 0.115}]] [middle $supply y]] -to_layer m1 -layer m2
set supply [strap $tg(Sp1) vss]
set qx0 [lindex [dict get $rp bbox] 0]
leyden::wire -from [right_end $supply] -from_layer m2 -to [list [format %.3f [expr {$qx0 + 0.115}]] [middle $supply y]] -to_layer m1 -layer m2

# Join the p-tap rings of the middle rows and RN's on met1 across their gaps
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
link [dict get $rn bbox] [dict get $sinks bbox] [format %.3f [expr {$nx1 - 1.0}]]
link [dict get $sinks bbox] [dict get $tail bbox] [middle [dict get $tail bbox] x]
link [dict get $mncd bbox] [dict get $pair bbox] [middle [dict get $mncd bbox] x]
link_across [dict get $pair bbox] [dict get $tail bbox] [middle [dict get $pair bbox] y]
link_across [dict get $mncd bbox] [dict get $sinks bbox] [middle [dict get $mncd bbox] y]

# Replica resistors: rn from MNCD's source, RN's far end to its ring;
# rp from MPCD's source
leyden::wire -from [dict get $mncd pins S] -from_layer m1 -to [dict get $rn pins A] -to_layer m1 -layer m2 -width 0.32
leyden::wire -from [dict get $rn pins B] -from_layer m1 -to [list [middle [dict get $rn pins B] x] [format %.3f [expr {$ny0 + 0.115}]]] -layer m1
leyden::wire -from [dict get $mpcd pins S] -from_layer m1 -to [dict get $rp pins B] -to_layer m1 -layer m2

# Pins on met2
set labels [list \
    vdd   [left_end [strap $top S]] \
    vss   [left_end [strap $tail S]] \
    inp   [dict get $pair pins GA] \
    inn   [dict get $pair pins GB] \
    outp  [left_end [strap $sinks D_B]] \
    outn  [left_end [strap $sinks D_A]] \
    vocm  [left_end [strap $tg(Sn0) Z]] \
    phi1  [left_end [strap $tg(Sn1) CK]] \
    phi2  [left_end [strap $tg(Sn3) CK]] \
    ntop  [left_end [strap $top G]] \
    ncas  [left_end [strap $top GC]] \
    pcas  [left_end [strap $tail GC]] \
]
foreach {name box} $labels {
    leyden::label_pin $name m2 $box
}

leyden::cell_end ota
