* driver_p1db: output-referred 1 dB compression of stage 1 and stage 2, driver alone
* Tone 2.44 GHz from the vm_core stand-in (270 ohm + 20 fF per side to vdd - 0.40 V,
* the resistive load and output common mode of cells/vm_core.sp),
* EMF amplitude stepped; fundamentals by Fourier over 20 periods after 10 periods of
* settling. Stage 1: gain V(s1)/V(vm), its output P = Vpk_diff^2/(2*100).
* Stage 2: gain V(out)/V(s1), P into the 100 ohm || 200 fF load. drv 0 and drv 7.


Vdd vdd 0 {vdd}
* the bias block's reference currents
Ir1 0 vbn_d1 150u
Ir2 0 vbn_d2 300u
Vsp sp 0 sin({vdd-0.40} 0.005 2.44e9 0 0 0)
Vsn sn 0 sin({vdd-0.40} 0.005 2.44e9 0 0 180)
Rsp sp vmp 270
Rsn sn vmn 270
Csp vmp 0 20f
Csn vmn 0 20f
Rl rf_outp rf_outn 100
Cl rf_outp rf_outn 200f
Vb2 drv2 0 0
Vb1 drv1 0 0
Vb0 drv0 0 0
* code inputs through a CMOS driver's 1 kohm
Rdrv2 drv2 pdrv2 1k
Rdrv1 drv1 pdrv1 1k
Rdrv0 drv0 pdrv0 1k
XDUT vmp vmn rf_outp rf_outn pdrv2 pdrv1 pdrv0 vbn_d1 vbn_d2 vdd 0 driver

.control
set num_threads=1
setplot new
set store=$curplot
op
set opp=$curplot
setplot $store
let vddv = {$opp}.v(vdd)
let vcm = vddv - 0.40
let nbad = 0
foreach c 0 7
  let u = vddv*floor($c/7)
  alter vb2 dc = $&u
  alter vb1 dc = $&u
  alter vb0 dc = $&u
  let g1ss = 0
  let g2ss = 0
  let p1 = 1e3
  let p2 = 1e3
  let q1 = -1e3
  let q2 = -1e3
  let c1prev = 0
  let c2prev = 0
  foreach a 0.005 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.24 0.28
    alter @vsp[sin] = [ $&vcm $a 2.44e9 0 0 0 ]
    alter @vsn[sin] = [ $&vcm $a 2.44e9 0 0 180 ]
    tran 8.19672p 12.2951n 4.09836n
    linearize v(vmp) v(vmn) v(xdut.s1p) v(xdut.s1n) v(rf_outp) v(rf_outn)
    let n = length(time) - 2
    let cw = cos(2*pi*2.44e9*time)
    let sw = sin(2*pi*2.44e9*time)
    let xi = v(vmp) - v(vmn)
    let x1 = v(xdut.s1p) - v(xdut.s1n)
    let xo = v(rf_outp) - v(rf_outn)
    let ai = 2*sqrt(mean(xi[0,n]*cw[0,n])^2 + mean(xi[0,n]*sw[0,n])^2)
    let a1 = 2*sqrt(mean(x1[0,n]*cw[0,n])^2 + mean(x1[0,n]*sw[0,n])^2)
    let ao = 2*sqrt(mean(xo[0,n]*cw[0,n])^2 + mean(xo[0,n]*sw[0,n])^2)
    set trp=$curplot
    setplot $store
    let ai = {$trp}.ai
    let a1 = {$trp}.a1
    let ao = {$trp}.ao
    destroy $trp
    let g1 = 20*log10(a1/ai)
    let g2 = 20*log10(ao/a1)
    let pw1 = 10*log10(a1^2/200/1e-3)
    let pwo = 10*log10(ao^2/200/1e-3)
    if g1ss = 0
      let g1ss = g1
      let g2ss = g2
      let pw1prev = pw1
      let pwoprev = pwo
    end
    let c1 = g1ss - g1
    let c2 = g2ss - g2
    if c1 >= 1
      if p1 > 999
        let p1 = pw1prev + (pw1 - pw1prev)*(1 - c1prev)/(c1 - c1prev)
      end
    end
    if c2 >= 1
      if p2 > 999
        let p2 = pwoprev + (pwo - pwoprev)*(1 - c2prev)/(c2 - c2prev)
      end
    end
    let c1prev = c1
    let c2prev = c2
    let pw1prev = pw1
    let pwoprev = pwo
  end
  if p1 > 999
    echo stage 1 did not compress 1 dB at drv $c within the sweep
    let nbad = nbad + 1
  else
    echo op1db_stage1_dbm_drv$c = $&p1
  end
  if p2 > 999
    echo stage 2 did not compress 1 dB at drv $c within the sweep
    let nbad = nbad + 1
  else
    echo op1db_stage2_dbm_drv$c = $&p2
  end
  echo gain_ss_stage1_db_drv$c = $&g1ss
  echo gain_ss_stage2_db_drv$c = $&g2ss
end
if nbad > 0
  quit 1
end
.endc
.end
