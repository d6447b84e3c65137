# Generator unit tests, run inside Magic

package require tcltest
lappend auto_path layout
package require leyden
tcltest::configure -verbose {body error skip}

# Helpers shared by the test files
namespace eval leyden_test {}

proc leyden_test::fresh {name} {
    leyden::cell_begin $name
}

# Paint types under a box given in um
proc leyden_test::layers_at {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area
    set found [lindex [what -list] 0]
    select clear
    return $found
}

# Paint types anywhere in the cell
proc leyden_test::all_layers {} {
    return [layers_at {*}[cell_bbox]]
}

# Bounding box of the whole cell in um
proc leyden_test::cell_bbox {} {
    select top cell
    set box [lmap v [box values] {expr {$v * $leyden::grid_um}}]
    select clear
    return [lmap v $box {format %.3f $v}]
}

proc leyden_test::fmt {box} {
    return [lmap v $box {format %.3f $v}]
}

# Run a call that must fail, and report its message and whether paint appeared
proc leyden_test::refused {cell call} {
    fresh $cell
    set failed [catch {uplevel 1 $call} message]
    set drawn [llength [all_layers]]
    return [list $failed $drawn $message]
}

foreach file {mos.test guard_ring.test mim_array.test mim_plain.test nmos_pair.test pmos_mirror.test nmos_mirror.test straps.test switches.test latchup.test resistor.test compose.test} {
    puts "tcltest: $file"
    source [file join tests leyden $file]
}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
tcltest::cleanupTests
puts "tcltest: $total tests, $failed failed"
if {$failed > 0 || $total == 0} {
    exit 1
}
exit 0
