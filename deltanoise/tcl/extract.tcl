# Magic script: extract one cell of the kit with capacitance and without resistance,
# as the sign-off tool does by default.
#
# deltanoise.extract fills this template with Python's string.Template, so every
# Tcl variable below is written $$name. The three values come already quoted as
# Tcl words. Magic runs it in the cell's own scratch folder, where it writes the
# .ext file; the last line that it prints tells Python whether it reached its end.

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
