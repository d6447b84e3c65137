# Sample cell mirror_3to1, a pfet cascode mirror in its n-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin mirror_3to1
set drawn [leyden::pmos_mirror -w $mirror(3to1,w) -l $mirror(3to1,l) -lc $mirror(3to1,lc) \
    -branches $mirror(3to1,branches) -pattern $mirror(3to1,pattern)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end mirror_3to1
