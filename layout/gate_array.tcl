# One array of the gain cell's input fingers, alone, extracted flat for its gate coupling.
# Run by tools/gate_load.py with FINGERS and WIDTH set.

drc off
set fingers $env(FINGERS)
set cell gate_array_$fingers
file delete -force $cell.mag
load $cell -silent

box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos m1 w $env(WIDTH) l 0.13 nf $fingers m 1 gate_ring 1 viagate 0 guard 1 \
    full_metal 0 rlcov 5 doports 1

select top cell
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $cell.spice
quit -noprompt
