package require Tcl 8.6
package provide belstack 0.1

namespace eval ::belstack {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {units toml kit passives spec ngspice table tables clamp gate size limits equations netlist benches layout block wiring confirm corrections report study main} {
    source [file join $::belstack::home $part.tcl]
}
unset part
