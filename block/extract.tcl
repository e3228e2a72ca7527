# Flat extraction of the routed block

set out build/block
set design ul12_demo

gds readonly true
gds read $out/$design.gds
load $design
select top cell
cd $out
# Keep Magic's default extraction steps: after "extract no all" with only capacitance
# and coupling turned back on, one coupling inside ul12_muxfa_1 came out 78 times too large
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $design.spice
puts "extract: wrote $out/$design.spice"
quit -noprompt
