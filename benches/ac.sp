* ac: differential gain at G=10 from 1 kHz to 1 GHz and its -3 dB bandwidth
.param vicm = 1.19
* G=10, code 4
.param select_g1=0 select_g10=1 select_g100=0 bit0=0 bit1=0 bit2=1
* initial guesses; benches/corner.py puts the schematic's operating point at the run's corner here
.include $ROOT/benches/iamp.nodeset
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vip vinp 0 dc {vicm} ac 0.5
vin vinn 0 dc {vicm} ac -0.5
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
ac dec 50 1k 1g
let gdb = db(v(voutp) - v(voutn))
meas ac gain_100k_db find gdb at=100k
let edge = gain_100k_db - 3
meas ac bw_hz when gdb=$&edge fall=1
let bw_g10_mhz = bw_hz / 1e6
print gain_100k_db bw_g10_mhz
wrdata ac_g10.dat gdb
.endc
.end
