* cmrr: differential and common-mode gain at 100 kHz, G=10
.param vicm = 1.19
* G=10, code 4
.param select_g1=0 select_g10=1 select_g100=0 bit0=0 bit1=0 bit2=1
* initial guesses; benches/corner.py puts the schematic's operating point at the run's corner here
.include $ROOT/benches/iamp.nodeset
.param sign = -1
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vip vinp 0 dc {vicm} ac 0.5
vin vinn 0 dc {vicm} ac {0.5 * sign}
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
ac lin 1 100k 100k
let ad = mag(v(voutp) - v(voutn))
print ad
set differential = $&ad
alterparam sign = 1
reset
ac lin 1 100k 100k
let acm = mag(v(voutp) - v(voutn))
let cmrr_g10_db = db($differential / acm)
print acm cmrr_g10_db
.endc
.end
