# Sample cell tg_1x, a transmission gate with its inverter

source sizing/library.tcl
lappend auto_path layout
package require leyden

leyden::cell_begin tg_1x
set drawn [leyden::switch_tg -wn $tg(1x,wn) -wp $tg(1x,wp) -l $tg(1x,l) -nf $tg(1x,nf) \
    -wni $tg(1x,wni) -wpi $tg(1x,wpi)]

# Pins on met2
dict for {pin box} [dict get $drawn pins] {
    leyden::label_pin $pin m2 $box
}

leyden::cell_end tg_1x
