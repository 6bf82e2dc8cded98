# Magic: extract one kit cell with capacitance only
# Filled by string.Template, so Tcl variables are written $$name.

set layout_dir ${layout_dir}
set cell ${cell}
set output ${output}

if {[catch {
    set mag [file join $$layout_dir $$cell.mag]
    if {![file readable $$mag]} {
        # Magic's load would quietly make a new, empty cell.
        error "cannot read the layout $$mag"
    }
    locking disable
    load $$mag
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $$output
} problem]} {
    puts "Error: $$problem"
} else {
    puts "EXTRACT FINISHED"
}
quit -noprompt
