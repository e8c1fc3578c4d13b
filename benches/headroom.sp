headroom: least Vds - Vdsat of the saturated devices at full code, quiet and at full swing (DR-4)
* Code 31 (all 31 units on the I+ pair). Two transients: drv 7 (the whole stage-1 array
* in the tail) and drv 0 (most of it in the dump pair). In each, the channel sits at its
* operating point for 5 ns, the 2.44 GHz tone then rises over 5 ns to -8 dBm available
* (which puts the output at about its 1 dB point at tt) and holds for 20 ns; the least
* Vds - Vdsat over the whole transient is taken, so both the quiet state and the full
* swing count. Devices: every device meant to be saturated, that is the pairs that carry
* current, every current source and every diode and mirror of the bias; at drv 0 also
* the dump pair. Switches (triode by design), logic and devices with no current in the
* state (the off pairs; the dump pair at drv 7) are left out. All units of one DAC bit
* share their three nodes, so one unit a bit stands for the bit. ngspice gives vds and
* vdsat with the device's own sign, so the margin is vds - vdsat for both kinds.
* Prints min_margin_mv, a text line naming the device that sets it, and a text line
* with each device's margin in each pass.
.include cells/phaser_channel.sp
.include benches/fixture.inc
.param fc = 2.44e9
* -8 dBm available into 100 ohm: EMF sqrt(8*100*1e-3*10^(-0.8)) = 0.3566 V peak,
* reached by a linear rise from 5 ns to 10 ns
Bamp amp 0 V = 0.3566*min(max((time - 5e-9)/5e-9, 0), 1)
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
Vdrv2 drv2 0 {vdd}
Vdrv1 drv1 0 {vdd}
Vdrv0 drv0 0 {vdd}
.control
set num_threads=1
set devs = ( xvm.xmip1.msky130_fd_pr__nfet_01v8 xvm.xmip2.msky130_fd_pr__nfet_01v8
+ xvm.xu0_0.msky130_fd_pr__nfet_01v8 xvm.xu1_0.msky130_fd_pr__nfet_01v8
+ xvm.xu2_0.msky130_fd_pr__nfet_01v8 xvm.xu3_0.msky130_fd_pr__nfet_01v8
+ xvm.xu4_0.msky130_fd_pr__nfet_01v8
+ xdrv.xm1a.msky130_fd_pr__nfet_01v8 xdrv.xm1b.msky130_fd_pr__nfet_01v8
+ xdrv.xmt0.msky130_fd_pr__nfet_01v8 xdrv.xmta.msky130_fd_pr__nfet_01v8
+ xdrv.xmtb.msky130_fd_pr__nfet_01v8 xdrv.xmtc.msky130_fd_pr__nfet_01v8
+ xdrv.xmtd.msky130_fd_pr__nfet_01v8 xdrv.xmte.msky130_fd_pr__nfet_01v8
+ xdrv.xm2a.msky130_fd_pr__nfet_01v8 xdrv.xm2b.msky130_fd_pr__nfet_01v8
+ xdrv.xmt2.msky130_fd_pr__nfet_01v8
+ xbias.xn0.msky130_fd_pr__nfet_01v8 xbias.xn1.msky130_fd_pr__nfet_01v8
+ xbias.xp0.msky130_fd_pr__pfet_01v8
+ xbias.xpdac.msky130_fd_pr__pfet_01v8 xbias.xrdac.msky130_fd_pr__nfet_01v8
+ xbias.xpd1.msky130_fd_pr__pfet_01v8 xbias.xrd1.msky130_fd_pr__nfet_01v8
+ xbias.xpd2a.msky130_fd_pr__pfet_01v8 xbias.xpd2b.msky130_fd_pr__pfet_01v8
+ xbias.xrd2a.msky130_fd_pr__nfet_01v8 xbias.xrd2b.msky130_fd_pr__nfet_01v8
+ xbias.xprb.msky130_fd_pr__pfet_01v8 xbias.xms.msky130_fd_pr__nfet_01v8
+ xbias.xng.msky130_fd_pr__nfet_01v8 xbias.xpy.msky130_fd_pr__pfet_01v8
+ xbias.xpo.msky130_fd_pr__pfet_01v8 xbias.xnbl.msky130_fd_pr__nfet_01v8 )
set devs0 = ( $devs xdrv.xmda.msky130_fd_pr__nfet_01v8 xdrv.xmdb.msky130_fd_pr__nfet_01v8 )
* the running worst lives in the const plot, which `destroy all` keeps
setplot const
let worst = 10
set worstdev = none
foreach pass 7 0
  if $pass = 0
    alter vdrv2 dc = 0
    alter vdrv1 dc = 0
    alter vdrv0 dc = 0
    set list = ( $devs0 )
  else
    set list = ( $devs )
  end
  foreach d $list
    save @m.xchan.{$d}[vds] @m.xchan.{$d}[vdsat]
  end
  destroy all
  tran 5p 30n 0 5p
  foreach d $list
    let mg = vecmin(@m.xchan.{$d}[vds] - @m.xchan.{$d}[vdsat])
    let mgmv = mg*1000
    echo "margin of $d at drv $pass: $&mgmv mV"
    if mg < worst
      let worst = mg
      set worstdev = "$d at drv $pass"
    end
  end
end
let mv = worst*1000
echo "min_margin_mv = $&mv"
echo "headroom is set by $worstdev"
.endc
.end
