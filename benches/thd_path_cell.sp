* thd_path_cell: each cell alone, its input 0.1 V peak about the held state at 5, 50 and 100 kHz
.param freq=50k amp_iin=0 amp_a=0 amp_b=0 amp_c=0 amp_ib=0 amp_ic=0 amp_is=0
.include thd_path_fixture.inc

.control
set num_threads=1
save v(tone) v(vp) v(xa) v(xb) v(xc) i(vxa) i(vxb) i(vxc) i(va) i(vb) i(vc)

* One cell swings at a time; the other two hold their inputs at the state's level.
* The 0.05 V run of GM_b shows whether the harmonic scales with the square of the swing.
foreach cell a b c
  foreach f 5e3 50e3 100e3
    alterparam amp_a = 0
    alterparam amp_b = 0
    alterparam amp_c = 0
    alterparam amp_{$cell} = 0.1
    alterparam freq = $f
    reset
    let period = 1/$f
    let stop = 6*period
    let step = period/500
    tran $&step $&stop 0 $&step
    let drive = v(x{$cell}) - v(vp)
    set file = cell_{$cell}_{$f}.txt
    wrdata $file drive i(v{$cell}) i(vx{$cell})
  end
end

alterparam amp_a = 0
alterparam amp_c = 0
alterparam amp_b = 0.05
alterparam freq = 50e3
reset
tran 40n 120u 0 40n
let drive = v(xb) - v(vp)
wrdata cell_b_50e3_half.txt drive i(vb) i(vxb)
.endc
.end
