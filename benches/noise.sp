* noise: differential output noise at G=10, integrated from 1 Hz to 10 MHz
.param vicm = 1.19
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 {vdd}
iref vdd iref 10u
vd dm 0 dc 0 ac 1
vic ic 0 {vicm}
ep vinp ic dm 0 0.5
en vinn ic dm 0 -0.5
vg1 g1 0 0
vg10 g10 0 {vdd}
vg100 g100 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
cla voutn 0 1.5p
clb voutp 0 1.5p

.control
set num_threads=1
noise v(voutp, voutn) vd dec 20 1 10meg 1
setplot noise1
wrdata noise_g10.dat onoise_spectrum
setplot noise2
let noise_g10_mvrms = 1000 * onoise_total
print noise_g10_mvrms
.endc
.end
