wake: enable edge to settled carrier, whole channel, reference present
.include cells/phaser_channel.sp
.include benches/fixture.inc
.param fc = 2.44e9
.param tc = {1/fc}

* carrier on from t = 0, small signal (-19 dBm available)
Bsp sp 0 V = 0.05*sin(2*pi*fc*time)
Bsn sn 0 V = -0.05*sin(2*pi*fc*time)
* enable edge at 20 ns
Ven en 0 pwl(0 0 20n 0 20.2n {vdd})

* code 31 at driver code 4
Vvm6 vm6 0 0
Vvm5 vm5 0 0
Vvm4 vm4 0 {vdd}
Vvm3 vm3 0 {vdd}
Vvm2 vm2 0 {vdd}
Vvm1 vm1 0 {vdd}
Vvm0 vm0 0 {vdd}
Vdrv2 drv2 0 {vdd}
Vdrv1 drv1 0 0
Vdrv0 drv0 0 0

.control
set num_threads=1

* power-down operating point on its own: a failed op stops the run here
destroy all
op
wrdata pd_op.txt v(xchan.vcm) v(xchan.vbn_dac) v(xchan.vbn_d1) v(xchan.vbn_d2) v(vdd)

* written on 40 points a carrier cycle, 1/(40*2.44 GHz). The solver may step up to four
* times that: against the 40-point step, t_wake moved by one carrier cycle at most and
* the settled gain by 0.5 dB, which the relative window does not see, at a third of
* the run time.
* 500 ns: the post takes the settled carrier from the last 100 ns and checks it against
* the 100 ns before
destroy all
save v(rf_outp) v(rf_outn) v(xchan.vcm)
tran 10.245901639p 500n 0 40.983606557p
linearize v(rf_outp) v(rf_outn) v(xchan.vcm)
let vout = v(rf_outp) - v(rf_outn)
wrdata wake.dat vout
wrdata vcm.dat v(xchan.vcm)
.endc
.end
