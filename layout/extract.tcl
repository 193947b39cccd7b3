# core for simulation: flat, capacitance only, parallel fingers merged back into m
# Run from build/pex, so that Magic's .ext files stay there.
gds read ../gds/core.gds
cellname rename core core_drawn
load core_drawn
flatten core
load core
select top cell
port makeall

extract no resistance
extract all

ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o core.spice
quit -noprompt
