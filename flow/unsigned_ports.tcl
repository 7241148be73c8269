# clear the signed flag on wires
# OpenSTA's netlist reader stops at "output signed". Elaborated cells keep
# their own signedness, so the flag on wires can go before mapping.
set rtlil $::env(OBJECTS_DIR)/unsigned_ports.rtlil
write_rtlil -selected $rtlil
set handle [open $rtlil r]
set text [read $handle]
close $handle
regsub -all -line {^(\s*wire .*) signed (\\\S+)$} $text {\1 \2} text
set handle [open $rtlil w]
puts -nonewline $handle $text
close $handle
delete
read_rtlil $rtlil
hierarchy -check -top $::env(DESIGN_NAME)
