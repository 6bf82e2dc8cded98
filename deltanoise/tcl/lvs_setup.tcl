# netgen setup for comparing a cell that Magic extracted with the kit's schematic.
#
# deltanoise.extract fills this template with Python's string.Template, so every
# Tcl variable below is written $$name. netgen's lvs command runs it one command
# at a time and only reports an error that it ignores; deltanoise.extract fails
# on any such report.
#
# The kit's own setup sets the device classes, their permutable pins and the
# tolerance on w and l. Magic's extraction also holds the wiring capacitance as
# C elements, which the schematic lacks; only that class is left out, and only
# on the extracted side (circuit 1).

source ${kit_setup}

if {[lsearch -exact [cells list -all -circuit1] c] >= 0} {
    ignore class "-circuit1 c"
}
