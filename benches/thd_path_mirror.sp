* thd_path_mirror: sum_mirror's turn-rounds and output copy, each driven by a clean 1 uA-peak current at 5, 50 and 100 kHz
.param freq=50k amp_iin=0 amp_a=0 amp_b=0 amp_c=0 amp_ib=0 amp_ic=0 amp_is=0
.include thd_path_fixture.inc

.control
set num_threads=1
save v(tone) i(vgib) i(vgic) i(vgis) i(vsum_n2) i(vout)

* One clean current at a time rides on the DC of its held cell: b is GM_b's turn-round into
* node 2, c is GM_c's into node 2 and the sum, s is the output copy alone.
foreach port b c s
  foreach f 5e3 50e3 100e3
    alterparam amp_ib = 0
    alterparam amp_ic = 0
    alterparam amp_is = 0
    alterparam amp_i{$port} = 1u
    alterparam freq = $f
    reset
    let period = 1/$f
    let stop = 6*period
    let step = period/500
    tran $&step $&stop 0 $&step
    set file = mirror_{$port}_{$f}.txt
    wrdata $file i(vgi{$port}) i(vsum_n2) i(vout)
  end
end
.endc
.end
