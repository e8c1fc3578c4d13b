strobe: code changes on the running channel, DAC current and carrier settling
.include cells/phaser_channel.sp
.include benches/fixture.inc
.param fc = 2.44e9

* CHANGES
* code edges (50 % of the source's swing) on whole carrier cycles, 30 cycles (12.3 ns)
* apart, the first after the channel has settled from its operating point. Per-cycle
* demodulation resolves settling to a cycle, so each edge starts a cycle. Each source
* swings rail to rail in 100 ps, a CMOS driver's edge, and reaches its pin through the
* fixture's 1 kohm.
.param tr = 100p
.param t1 = {25/fc}
.param t2 = {55/fc}
.param t3 = {85/fc}
.param t4 = {115/fc}

* carrier on throughout, small signal (-19 dBm available)
Bsp sp 0 V = 0.05*sin(2*pi*fc*time)
Bsn sn 0 V = -0.05*sin(2*pi*fc*time)
Ven en 0 {vdd}

* a = 16 throughout the sign changes: both sign bits fall at t1 and rise at t2
Vvm6 vm6 0 pwl(0 {vdd} {t1-tr/2} {vdd} {t1+tr/2} 0 {t2-tr/2} 0 {t2+tr/2} {vdd})
Vvm5 vm5 0 pwl(0 {vdd} {t1-tr/2} {vdd} {t1+tr/2} 0 {t2-tr/2} 0 {t2+tr/2} {vdd})

* both signs high from t2: a = 16 -> 15 at t3, 15 -> 16 at t4
Vvm4 vm4 0 pwl(0 {vdd} {t3-tr/2} {vdd} {t3+tr/2} 0 {t4-tr/2} 0 {t4+tr/2} {vdd})
Vvm3 vm3 0 pwl(0 0 {t3-tr/2} 0 {t3+tr/2} {vdd} {t4-tr/2} {vdd} {t4+tr/2} 0)
Vvm2 vm2 0 pwl(0 0 {t3-tr/2} 0 {t3+tr/2} {vdd} {t4-tr/2} {vdd} {t4+tr/2} 0)
Vvm1 vm1 0 pwl(0 0 {t3-tr/2} 0 {t3+tr/2} {vdd} {t4-tr/2} {vdd} {t4+tr/2} 0)
Vvm0 vm0 0 pwl(0 0 {t3-tr/2} 0 {t3+tr/2} {vdd} {t4-tr/2} {vdd} {t4+tr/2} 0)

* drv 7
Vdrv2 drv2 0 {vdd}
Vdrv1 drv1 0 {vdd}
Vdrv0 drv0 0 {vdd}

.control
set num_threads=1

* unit sources by their nets, bit by bit
save v(rf_outp) v(rf_outn) v(vm6) v(vm4)
save %save(xchan.xvm vm_core nfet vbn_dac b0 vss) %save(xchan.xvm vm_core nfet vbn_dac b1 vss)
save %save(xchan.xvm vm_core nfet vbn_dac b2 vss) %save(xchan.xvm vm_core nfet vbn_dac b3 vss)
save %save(xchan.xvm vm_core nfet vbn_dac b4 vss)

* written on 40 points a carrier cycle from t = 0; the solver may step up to twice that.
* Against the 40-point step every settling time held and each DAC fraction moved by 0.003
* at most (tt, and ss at 1.62 V, 85 C), in two thirds of the time; four times the step
* moved one settling time by a cycle.
* 145 cycles: the last change keeps 30 cycles, as the others do
tran 10.245901639p 59.426229508n 0 20.491803279p

let idac = %id(xchan.xvm vm_core nfet vbn_dac b0 vss) + %id(xchan.xvm vm_core nfet vbn_dac b1 vss)
let idac = idac + %id(xchan.xvm vm_core nfet vbn_dac b2 vss) + %id(xchan.xvm vm_core nfet vbn_dac b3 vss)
let idac = idac + %id(xchan.xvm vm_core nfet vbn_dac b4 vss)
let vout = v(rf_outp) - v(rf_outn)
linearize vout idac v(vm6) v(vm4)
wrdata strobe.dat vout idac v(vm6) v(vm4)
.endc
.end
