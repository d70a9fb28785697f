* thd: G=1, 1 MHz, 0.8 Vpp differential about VICM; benches/thd.py reads the waveform
.param vicm = 1.19
* G=1, code 4
.param select_g1=1 select_g10=0 select_g100=0 bit0=0 bit1=0 bit2=1
* initial guesses; benches/corner.py puts the schematic's operating point at the run's corner here
.include $ROOT/benches/iamp.nodeset
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vip vinp 0 dc {vicm} sin({vicm} 0.2 1meg)
vin vinn 0 dc {vicm} sin({vicm} -0.2 1meg)
vg1 g1 0 {vdd*select_g1}
vg10 g10 0 {vdd*select_g10}
vg100 g100 0 {vdd*select_g100}
vt0 trim0 0 {vdd*bit0}
vt1 trim1 0 {vdd*bit1}
vt2 trim2 0 {vdd*bit2}
cla voutn 0 1.5p
clb voutp 0 1.5p

.control
set num_threads=1
option method=gear
* A maximum step of 10 ns and one period of settling before the four that thd.py reads; at
* tt on the rc extraction the THD reads as with a 2 ns step and 2 us of settling, within 0.05 dB.
tran 2n 5u 0 10n
let vd = v(voutp) - v(voutn)
linearize vd
wrdata thd_g1.dat vd
fourier 1meg vd
.endc
.end
