# Extraction of a drawn cell for simulation (Magic in batch, kit magicrc), run by `make layout`
# in build/layout after the cell's script has written CELL.gds:
#   magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl   with CELL in the environment
# Capacitance only (no wire resistance), every coupling kept (cthresh 0). Parallel fingers of a
# device are merged into one instance with m ("merge aggressive"), and each node's junction area
# and perimeter are shared among the devices on it (-d), so that m times a finger's share gives
# the node's drawn area: without -d Magic puts the whole node's area on one finger, and m would
# multiply it. Writes CELL.ext.spice (not committed), the netlist the benches simulate.
set cell $::env(CELL)
drc off
gds read $cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -d -o $cell.ext.spice
puts "extraction written"
quit -noprompt
