# netgen setup for an extracted cell against the kit schematic
# Filled by string.Template, so Tcl variables are written $$name.

source ${kit_setup}

# Ignore the extracted wiring capacitance, which the schematic lacks

if {[lsearch -exact [cells list -all -circuit1] c] >= 0} {
    ignore class "-circuit1 c"
}
