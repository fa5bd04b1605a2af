# Capacitance-only extraction of the drawn line part, for the line bench trial
load ac_ring_line
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ac_ring_line.spice
quit -noprompt
