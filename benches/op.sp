* op: power-up transient at G=10, then the gain steps to G=1 at 10 us and to G=100 at 20 us;
* the supply current is read in each setting, the output common-mode ripple after power-up
.param vicm = 1.19
xdut vinp vinn voutp voutn iref g1 g10 g100 trim0 trim1 trim2 vdd 0 iamp
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
vip vinp 0 {vicm}
vin vinn 0 {vicm}
vg10 g10 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0)
vg1 g1 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
vg100 g100 0 pwl(0 0 20u 0 20.01u {vdd})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 pwl(0 0 1u {vdd})
cla voutn 0 1.5p
clb voutp 0 1.5p

.control
set num_threads=1
option method=gear
* Every node and source is at 0 V at t = 0, so uic skips an operating point that the
* extracted block would solve only through gmin stepping. At tt on the rc extraction this
* 20 ns maximum step reads the ripple and the three currents as a 2 ns step does, within
* 1 uV and 0.1 %.
tran 2n 30u 0 20n uic
meas tran cm_high max v(xdut.cm) from=6u to=10u
meas tran cm_low min v(xdut.cm) from=6u to=10u
meas tran cm_settled avg v(xdut.cm) from=6u to=10u
let cm_ripple_mv = 1000 * (cm_high - cm_low)
print cm_ripple_mv cm_settled
meas tran idd_g10 avg i(vdd) from=6u to=10u
meas tran idd_g1 avg i(vdd) from=16u to=20u
meas tran idd_g100 avg i(vdd) from=26u to=30u
let idd_ma = -1000 * idd_g10
print idd_ma
let idd_ma = -1000 * idd_g1
print idd_ma
let idd_ma = -1000 * idd_g100
print idd_ma
wrdata op_power_up.dat v(xdut.cm) i(vdd)
.endc
.end
