# Sample cell tg_2x, a transmission gate with its inverter

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin tg_2x
set drawn [leyden::switch_tg -wn $tg(2x,wn) -wp $tg(2x,wp) -l $tg(2x,l) -nf $tg(2x,nf) \
    -wni $tg(2x,wni) -wpi $tg(2x,wpi)]

# Pins on met2
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin m2 $box
}

leyden::cell_end tg_2x
