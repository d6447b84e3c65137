# Sample cell pair_long, a pair with tap strips

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin pair_long
set drawn [leyden::nmos_pair -w $pair(long,w) -l $pair(long,l) -nf $pair(long,nf) -pattern $pair(long,pattern)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end pair_long
