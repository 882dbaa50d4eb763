# flat extraction of att_core from its GDS, capacitance only, as signoff's own
crashbackups stop
drc off
gds read att_core.gds
load att_core
select top cell
flatten att_core_flat
load att_core_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o att_core_flat.spice
quit -noprompt
