# Magic extraction of tracks.gds in the current folder into tracks.spice
crashbackups stop
drc off
gds read tracks.gds
load tracks
select top cell

# the labels become the subcircuit's ports
port makeall

extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o tracks.spice
quit -noprompt
