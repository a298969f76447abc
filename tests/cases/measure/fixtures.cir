* Measurement fixtures: ngspice data with known answers
* tests/test_measure.py runs this deck in a temporary folder at test time
* The output is waveform data and is not committed

* tone: iout = -0.9 * iin through a 300 kHz pole, so -198.435 deg and -1.3727 dB at 100 kHz
Iin 0 nin SIN(10u 1u 100k)
Vmin nin xin 0
Rin xin 0 1k
Einv a 0 nin 0 -0.9
Rpole a b 1k
Cpole b 0 530.52p
Gout 0 yout b 0 1m
Vmout yout zout 0
Rout zout 0 1k

* thd: 4 uA at 50 kHz on 10 uA with 2% second harmonic, so -33.98 dB
Bthd 0 ythd I = 10u + 4u*sin(2*pi*50k*time) + 0.08u*sin(2*pi*100k*time)
Vmthd ythd zthd 0
Rthd zthd 0 1k

* wake: PD falls at 15.005 us and READY rises at 27.005 us. iout rises with tau = 3 us
* onto 10 uA carrying a 3 uA tone 150 deg behind the 1 uA input tone and a 0.4 uA
* second harmonic, so it settles 3 ln(100) us after PD and reads -150 deg and 9.5424 dB.
Vpd pd 0 PWL(0 1.8 15u 1.8 15.01u 0)
Vready ready 0 PWL(0 0 27u 0 27.01u 1.8)
Vstep step 0 PWL(0 0 15u 0 15.01u 1)
Rstep step c 3k
Cstep c 0 1n
Bwin 0 ywin I = 10u + 1u*sin(2*pi*100k*time)
Vmwin ywin zwin 0
Rwin zwin 0 1k
Bwake 0 ywake I = 10u*v(c) + 3u*sin(2*pi*100k*time - 5*pi/6) + 0.4u*cos(2*pi*200k*time)
Vmwake ywake zwake 0
Rwake zwake 0 1k

.control
set num_threads=1
tran 50n 100u 0 50n
wrdata ngspice/tone.txt i(vmin) i(vmout)
wrdata ngspice/thd.txt i(vmthd)
tran 50n 120u 0 50n
wrdata ngspice/wake.txt v(pd) v(ready) i(vmwin) i(vmwake)
.endc
.end
