power: supply power, active at drv 7, and power-down current, from transients
.include cells/phaser_channel.sp
.include benches/fixture.inc

* carrier off: the channel is class A, so a small carrier does not move its mean current
Vsp sp 0 0
Vsn sn 0 0
* power-down until 300 ns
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

* idle currents come from transients, never from an operating point
* the run's own supply (0 below), then 1.98 V and 1.62 V with every high level moved along
foreach sup 0 1.98 1.62
  set tag = ""
  if $sup = 1.98
    set tag = _1v98
  end
  if $sup = 1.62
    set tag = _1v62
  end
  if $sup > 0
    alterparam vdd = $sup
    reset
  end
  destroy all
  save i(vdd) v(vdd) @iref[current] %save(xchan.xbias bias pfet * vdd *)
  tran 0.5n 1.3u

  * active: drv 7, code 31, 1.0-1.3 us
  meas tran ion avg i(vdd) from=1000n to=1300n
  meas tran vsup avg v(vdd) from=1000n to=1300n
  * reference branches by the nets of their pfet copies; the bias's whole supply current
  * through its pfets, and the vcm regulator's share of it
  let idac = %id(xchan.xbias bias pfet vbp vdd vbn_dac)
  let id1 = %id(xchan.xbias bias pfet vbp vdd vbn_d1)
  let id2 = %id(xchan.xbias bias pfet vbp vdd vbn_d2)
  let ibias = %id(xchan.xbias bias pfet * vdd *)
  let imaster = %id(xchan.xbias bias pfet vbp vdd vbp)
  let icm = ibias - imaster - idac - id1 - id2
  meas tran adac avg idac from=1000n to=1300n
  meas tran ad1 avg id1 from=1000n to=1300n
  meas tran ad2 avg id2 from=1000n to=1300n
  meas tran acm avg icm from=1000n to=1300n
  meas tran abias avg ibias from=1000n to=1300n
  let pmw = -ion*vsup*1000
  let udac = adac*1e6
  let ud1 = ad1*1e6
  let ud2 = ad2*1e6
  let ucm = acm*1e6
  let ubias = abias*1e6
  echo "p_active{$tag}_mw = $&pmw"
  echo "i_ref_dac{$tag}_ua = $&udac"
  echo "i_ref_d1{$tag}_ua = $&ud1"
  echo "i_ref_d2{$tag}_ua = $&ud2"
  echo "i_vcm_reg{$tag}_ua = $&ucm"
  echo "i_bias{$tag}_ua = $&ubias"

  * power-down, 200-300 ns: I(vdd) alone, and the reference that still flows
  if $sup = 0
    meas tran ioff avg i(vdd) from=200n to=300n
    meas tran irefoff avg @iref[current] from=200n to=300n
    let iua = -ioff*1e6
    let irua = irefoff*1e6
    echo "i_off_ua = $&iua"
    echo "i_ref_off_ua = $&irua"
  end
end
.endc
.end
