# The tour keeps its netlist as written, every instance dont_touch, and the library has no buffer
# for the resizer to insert, so repair_design is left out. The resizer stops with RSZ-0022 (no
# buffers found) when it runs.
proc repair_design_helper {} {
    puts "repair_design left out: the tour keeps its netlist"
}
