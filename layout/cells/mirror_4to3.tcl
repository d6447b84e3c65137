# Sample cell mirror_4to3, a pfet cascode mirror in its n-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin mirror_4to3
set drawn [leyden::pmos_mirror -w $mirror(4to3,w) -l $mirror(4to3,l) -lc $mirror(4to3,lc) \
    -branches $mirror(4to3,branches) -pattern $mirror(4to3,pattern)]

# Pins: straps on met2, the ring on met1
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin [expr {$pin eq "B" ? "m1" : "m2"}] $box
}

leyden::cell_end mirror_4to3
