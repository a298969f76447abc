* thd_path_input: the pick-off tone, 4 uA peak at 5, 50 and 100 kHz, through the input mirror with the cells held
.param freq=50k amp_iin=4u amp_a=0 amp_b=0 amp_c=0 amp_ib=0 amp_ic=0 amp_is=0
.include thd_path_fixture.inc

.control
set num_threads=1
save v(tone) i(vgiin) i(vin_n2) i(vin_sum) i(vbias_n1) i(vbias_n2) i(vbias_sum) i(vout)

* The node-2 and sum copies and the replica's copies are read at their ports, and the
* output carries the sum copy through the output mirror.
foreach f 5e3 50e3 100e3
  alterparam freq = $f
  reset
  let period = 1/$f
  let stop = 6*period
  let step = period/500
  tran $&step $&stop 0 $&step
  set file = input_{$f}.txt
  wrdata $file i(vgiin) i(vin_n2) i(vin_sum) i(vbias_n1) i(vbias_n2) i(vbias_sum) i(vout)
end
.endc
.end
