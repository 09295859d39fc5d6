# C-only extraction of the drawn core, flattened first: Magic's hierarchical extraction put
# 1.1 pF more on vss and left rfp and rfn 12 fF apart.
crashbackups stop
drc off
gds read core.gds
cellname rename core core_drawn
load core_drawn
select top cell
flatten core
load core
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
ext2spice -o core_magic.spice
quit -noprompt
