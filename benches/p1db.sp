p1db: output 1 dB compression at 2.44 GHz, code 31 at drv 0 and code 15 at drv 7
.include cells/phaser_channel.sp
.include benches/fixture.inc
.param fc = 2.44e9
* available power -30 to +6 dBm in 2 dB steps of 20 cycles; EMF = sqrt(8*100*1e-3*10^(P/10))
Bamp amp 0 V = sqrt(0.8*pow(10, (-30 + 2*min(floor(time*fc/20), 18))/10))
Bsp sp 0 V = 0.5*v(amp)*sin(2*pi*fc*time)
Bsn sn 0 V = -0.5*v(amp)*sin(2*pi*fc*time)
Ven en 0 {vdd}
Vvm6 vm6 0 0
Vvm5 vm5 0 0
Vvm4 vm4 0 {vdd}
Vvm3 vm3 0 {vdd}
Vvm2 vm2 0 {vdd}
Vvm1 vm1 0 {vdd}
Vvm0 vm0 0 {vdd}
Vdrv2 drv2 0 0
Vdrv1 drv1 0 0
Vdrv0 drv0 0 0
.control
set num_threads=1
op
let vdc = v(vdd)
set vsup = $&vdc
* Written on 40 points a cycle; the solver may step up to twice that. Against the
* 40-point step op1db read 0.06 dB lower at ff, 1.62 V, 85 C, in half the time.
* pair A: code 31, drv 0
destroy all
save v(xchan.ip) v(xchan.in) v(xchan.vmp) v(xchan.vmn) v(xchan.xdrv.s1p) v(xchan.xdrv.s1n) v(rf_outp) v(rf_outn)
tran 10.245901639p 155.7377049n 0 20.491803279p
linearize
let vin = v(xchan.ip) - v(xchan.in)
let vvm = v(xchan.vmp) - v(xchan.vmn)
let vs1 = v(xchan.xdrv.s1p) - v(xchan.xdrv.s1n)
let vout = v(rf_outp) - v(rf_outn)
wrdata p1db_a.dat vin vvm vs1 vout
* pair B: code 15 (a = 15: vm4 = 0), drv 7
alter vvm4 dc = 0
alter vdrv2 dc = $vsup
alter vdrv1 dc = $vsup
alter vdrv0 dc = $vsup
destroy all
save v(xchan.ip) v(xchan.in) v(xchan.vmp) v(xchan.vmn) v(xchan.xdrv.s1p) v(xchan.xdrv.s1n) v(rf_outp) v(rf_outn)
tran 10.245901639p 155.7377049n 0 20.491803279p
linearize
let vin = v(xchan.ip) - v(xchan.in)
let vvm = v(xchan.vmp) - v(xchan.vmn)
let vs1 = v(xchan.xdrv.s1p) - v(xchan.xdrv.s1n)
let vout = v(rf_outp) - v(rf_outn)
wrdata p1db_b.dat vin vvm vs1 vout
.endc
.end
