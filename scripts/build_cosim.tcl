#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build cosim]
set sources [list [file join $root rtl fdc_cosim.sv] [file join $root rtl fdc_logic.sv]]

file delete -force $out
file mkdir $out
cd $out

# vlnggen names the library after a source ending in .v, so a SystemVerilog
# build comes out as .so and is renamed here.
if {[catch {exec ngspice vlnggen -- --top-module fdc_cosim -Wall {*}$sources >& vlnggen.log} message]} {
    puts stderr "vlnggen failed: $message (see $out/vlnggen.log)"
    exit 1
}
if {![file exists .so]} {
    puts stderr "vlnggen made no library (see $out/vlnggen.log)"
    exit 1
}
file rename -force .so fdc_cosim.so
puts [file join $out fdc_cosim.so]
