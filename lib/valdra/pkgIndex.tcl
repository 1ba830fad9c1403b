package ifneeded valdra::schematic 0.1 [list source [file join $dir schematic.tcl]]
package ifneeded valdra::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded valdra::options 0.1 [list source [file join $dir options.tcl]]
