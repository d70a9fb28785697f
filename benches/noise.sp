* noise: differential output noise at G=10, integrated from 1 Hz to 10 MHz
.param vicm = 1.19
* G=10, code 4
.param select_g1=0 select_g10=1 select_g100=0 bit0=0 bit1=0 bit2=1
* initial guesses; benches/corner.py puts the schematic's operating point at the run's corner here
.include $ROOT/benches/iamp.nodeset
* ngspice has no noise analysis under KLU, which signoff sets for every bench, so this deck
* takes the default solver back
.option sparse
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vd dm 0 dc 0 ac 1
vic ic 0 {vicm}
ep vinp ic dm 0 0.5
en vinn ic dm 0 -0.5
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
* At tt on the rc extraction 5 points a decade read 0.5001 mVrms and 20 points 0.5029.
noise v(voutp, voutn) vd dec 5 1 10meg 1
setplot noise1
wrdata noise_g10.dat onoise_spectrum
setplot noise2
let noise_g10_mvrms = 1000 * onoise_total
print noise_g10_mvrms
.endc
.end
