power: supply power, active at drv 7, and power-down current, from one transient
* en is low until 300 ns and high after; I(vdd) only (iref has its own source, DR-12).
* Idle currents come from the transient, not from an operating point (a failed
* operating point silently becomes a transient one). Carrier off: the channel is class A,
* so a small carrier does not move its mean current.
* Prints p_active_mw (mean over 1.0-1.3 us, drv 7, code 31), i_off_ua (200-300 ns).
.include cells/phaser_channel.sp
.include benches/fixture.inc
Vsp sp 0 0
Vsn sn 0 0
Ven en 0 pwl(0 0 300n 0 301n {vdd})
* code 31 and the highest driver code
Vvm6 vm6 0 0
Vvm5 vm5 0 0
Vvm4 vm4 0 {vdd}
Vvm3 vm3 0 {vdd}
Vvm2 vm2 0 {vdd}
Vvm1 vm1 0 {vdd}
Vvm0 vm0 0 {vdd}
Vdrv2 drv2 0 {vdd}
Vdrv1 drv1 0 {vdd}
Vdrv0 drv0 0 {vdd}
.control
set num_threads=1
save i(vdd) v(vdd)
destroy all
tran 0.5n 1.3u
meas tran ioff avg i(vdd) from=200n to=300n
meas tran ion avg i(vdd) from=1000n to=1300n
meas tran vsup avg v(vdd) from=1000n to=1300n
let pmw = -ion*vsup*1000
let iua = -ioff*1e6
echo "p_active_mw = $&pmw"
echo "i_off_ua = $&iua"
.endc
.end
