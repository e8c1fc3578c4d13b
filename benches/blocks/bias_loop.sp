bias_loop: return ratio of the vcm regulator in the whole channel, from Blackman's formula
.include cells/phaser_channel.sp
.include benches/fixture.inc

* no carrier, enabled, code 31 at driver code 4
Vsp sp 0 0
Vsn sn 0 0
Ven en 0 {vdd}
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

* test current into vcm
Iinj 0 xchan.vcm dc 0 ac 1
* 1 F on the sense node nulls the loop for the open-loop impedance; 1e-21 F is nothing.
* Both of the regulator's paths from vcm (the sense device's gate, and the tail stand-in's
* gate through the sense device's source) reach the gain stage only through this node.
Ckill xchan.xbias.xs 0 1e-21

.control
set num_threads=1

* T = Zopen/Zclosed - 1, with the port at vcm and the loop broken at the sense node
destroy all
ac dec 40 1e4 1e10
let zc = v(xchan.vcm)
let mzc = mag(zc)
meas ac zc1m find mzc at=1e6
* closed-loop impedance at vcm, 1 MHz: the regulator's output resistance (the ppf's
* CM network is about 40 kohm there)
echo "vcm_rout_ohm = $&zc1m"
alter ckill c = 1
ac dec 40 1e4 1e10
let t = v(xchan.vcm)/ac1.zc - 1
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0 find tdb at=1e4
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
meas ac g180 find tdb when tph=-180
let pm = 180 + phc
let gm = -g180
let fmhz = fc/1e6
echo "loop_gain_db = $&t0"
echo "loop_fc_mhz = $&fmhz"
echo "loop_pm_deg = $&pm"
echo "loop_gm_db = $&gm"
.endc
.end
