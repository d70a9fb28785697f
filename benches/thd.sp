* thd: G=1, 1 MHz, 0.8 Vpp differential about VICM; benches/thd.py reads the waveform
.param vicm = 1.19
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vip vinp 0 dc {vicm} sin({vicm} 0.2 1meg)
vin vinn 0 dc {vicm} sin({vicm} -0.2 1meg)
vg1 g1 0 {vdd}
vg10 g10 0 0
vg100 g100 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
cla voutn 0 1.5p
clb voutp 0 1.5p

.control
set num_threads=1
option method=gear
tran 2n 6u 0 2n
let vd = v(voutp) - v(voutn)
linearize vd
wrdata thd_g1.dat vd
fourier 1meg vd
.endc
.end
