# Sample cell mim_csf, a MIM array with its dummy ring

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin mim_csf
set array [leyden::mim_array -unit $mim(csf,unit) -caps $mim(csf,caps) -pattern $mim(csf,pattern)]

# Pins: each capacitor's plates on met2, the dummy ring on met3
foreach cap [dict keys $mim(csf,caps)] {
    leyden::label_pin ${cap}_top m2 [dict get $array pins $cap,top]
    leyden::label_pin ${cap}_bot m2 [dict get $array pins $cap,bottom]
}
leyden::label_pin dum m3 [dict get $array pins dummy]

leyden::cell_end mim_csf
