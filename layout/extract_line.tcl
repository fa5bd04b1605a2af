# Capacitance-only extraction of the drawn line part, for the line bench trial. The cell is
# flattened first, as signoff's extraction is, so that a strip shared by two fingers counts once.
load ac_ring_line
flatten ac_ring_line_flat
load ac_ring_line_flat
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ac_ring_line.spice
quit -noprompt
