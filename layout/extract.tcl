# Extraction of sum_mirror from its GDS: one netlist for LVS, one with wiring capacitance

gds read sum_mirror.gds
load sum_mirror
select top cell
extract path extract
extract all

ext2spice lvs
ext2spice -p extract -o sum_mirror_lvs_layout.spice

ext2spice default
ext2spice cthresh 0
ext2spice -p extract -o sum_mirror_pex.spice
quit -noprompt
