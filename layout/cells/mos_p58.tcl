# Sample cell mos_p58, a tall pfet with tap strips in an n-tap ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin mos_p58
set device [leyden::mos -type pfet -w $lib(p58,w) -l $lib(p58,l) -nf $lib(p58,nf)]
set ring [leyden::guard_ring -kind n -box [dict get $device bbox]]

# Pins
dict for {pin box} [dict get $device pins] {
    leyden::label_pin $pin m1 $box
}
leyden::label_pin B m1 [dict get $ring pins B]

leyden::cell_end mos_p58
