wake: enable edge to settled carrier, whole channel, reference present
* en rises at 20 ns; the 2.44 GHz carrier (small signal, -19 dBm available) is on from
* t = 0. The output is written on a grid of 40 points a carrier cycle, for
* benches/wake_post.tcl, which demodulates each cycle and prints t_wake_ns (DR-7).
* Before the transient, the power-down operating point is solved on its own and its
* nets are written to pd_op.txt: a failed operating point stops the run (ngspice error),
* and the post checks that en low left every mirror gate and vcm at vss.
.include cells/phaser_channel.sp
.include benches/fixture.inc
.param fc = 2.44e9
.param tc = {1/fc}
Bsp sp 0 V = 0.05*sin(2*pi*fc*time)
Bsn sn 0 V = -0.05*sin(2*pi*fc*time)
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
destroy all
op
wrdata pd_op.txt v(xchan.vcm) v(xchan.vbn_dac) v(xchan.vbn_d1) v(xchan.vbn_d2) v(vdd)
destroy all
save v(rf_outp) v(rf_outn)
* 40 points a carrier cycle: 1/(40*2.44 GHz)
tran 10.245901639p 1000n 0 10.245901639p
linearize v(rf_outp) v(rf_outn)
let vout = v(rf_outp) - v(rf_outn)
wrdata wake.dat vout
.endc
.end
