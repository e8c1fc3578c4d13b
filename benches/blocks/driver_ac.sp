* driver_ac: driver block alone, drv 0..7 at 2.40/2.44/2.48 GHz (run by benches/deck.tcl)
* Gain is from the vm_core stand-in EMF (differential) to V(rf_outp - rf_outn), so
* the driver's input loading on the vm_core node is inside the figure; stage gains
* are pin to pin. Prints name = number lines.
* vm_core stand-in: 270 ohm from each of vmp/vmn to vdd - 0.40 V, 20 fF each, EMF
* 0.5 V per side in antiphase (270 ohm and vdd - 0.40 V: the resistive load and output
* common mode of cells/vm_core.sp). The bias's reference currents come from their own
* sources (not from vdd) into the driver's reference devices.


Vdd vdd 0 {vdd}
* the bias block's reference currents
Ir1 0 vbn_d1 150u
Ir2 0 vbn_d2 300u
* vm_core stand-in
Vsp sp 0 dc {vdd-0.40} ac 0.5
Vsn sn 0 dc {vdd-0.40} ac 0.5 180
Rsp sp vmp 270
Rsn sn vmn 270
Csp vmp 0 20f
Csn vmn 0 20f
* channel load
Rl rf_outp rf_outn 100
Cl rf_outp rf_outn 200f
* code bits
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
let gdb = vector(24)
let ph = vector(24)
let g1db = vector(24)
let g2db = vector(24)
let cin = vector(24)
let cm1 = vector(8)
let nok = 0
op
set opp=$curplot
setplot $store
let vddv = {$opp}.v(vdd)
foreach c 0 1 2 3 4 5 6 7
  let b2 = floor($c/4)
  let b1 = floor(($c - 4*b2)/2)
  let b0 = $c - 4*b2 - 2*b1
  let u2 = b2*vddv
  let u1 = b1*vddv
  let u0 = b0*vddv
  alter vb2 dc = $&u2
  alter vb1 dc = $&u1
  alter vb0 dc = $&u0
  op
  set opp=$curplot
  if $c = 7
    * stage currents by the nets of the pairs' channels
    let i_s2 = %id(xdut driver nfet * rf_outn t2) + %id(xdut driver nfet * rf_outp t2)
    let i_s1 = %id(xdut driver nfet * s1n tl) + %id(xdut driver nfet * s1p tl) + %id(xdut driver nfet * s1n td) + %id(xdut driver nfet * s1p td)
    let idd = -1*i(vdd)
    set op7=$curplot
  end
  ac lin 3 2.40e9 2.48e9
  set acp=$curplot
  let nfreq = length(frequency)
  * per-side input capacitance of the driver: stand-in 20 fF removed
  let cside = 2*imag(-1*i(vsp)/(v(vmp) - v(vmn)))/(2*pi*real(frequency)) - 20e-15
  setplot $store
  let vcm = ({$opp}.v(xdut.s1p) + {$opp}.v(xdut.s1n))/2
  let cm1[$c] = vcm
  let b2 = floor($c/4)
  let b1 = floor(($c - 4*b2)/2)
  let b0 = $c - 4*b2 - 2*b1
  let chk = abs({$opp}.v(drv2) - b2*{$opp}.v(vdd)) + abs({$opp}.v(drv1) - b1*{$opp}.v(vdd)) + abs({$opp}.v(drv0) - b0*{$opp}.v(vdd))
  if chk > 1e-3
    echo code $c not applied
    let nok = nok + 1
  end
  let nfr = {$acp}.nfreq
  if nfr ne 3
    echo ac failed at code $c
    let nok = nok + 1
  end
  let vo = {$acp}.v(rf_outp) - {$acp}.v(rf_outn)
  let vi = {$acp}.v(vmp) - {$acp}.v(vmn)
  let v1 = {$acp}.v(xdut.s1p) - {$acp}.v(xdut.s1n)
  let gg = db(vo)
  let pp = cph(vo)*180/pi
  let gs1 = db(v1/vi)
  let gs2 = db(vo/v1)
  let cc = {$acp}.cside
  foreach k 0 1 2
    let gdb[3*$c+$k] = gg[$k]
    let ph[3*$c+$k] = pp[$k]
    let g1db[3*$c+$k] = gs1[$k]
    let g2db[3*$c+$k] = gs2[$k]
    let cin[3*$c+$k] = cc[$k]
  end
end
if nok > 0
  echo driver_ac: $&nok failed checks, no figures printed
  quit 1
end
* per code and frequency (f0 = 2.40, f1 = 2.44, f2 = 2.48 GHz)
foreach c 0 1 2 3 4 5 6 7
  let x = cm1[$c]
  echo cm1_v_drv$c = $&x
  foreach k 0 1 2
    let x = gdb[3*$c + $k]
    echo gain_db_drv{$c}_f$k = $&x
    let x = ph[3*$c + $k]
    echo phase_deg_drv{$c}_f$k = $&x
  end
  let x = g1db[3*$c + 1]
  echo stage1_db_drv{$c}_f1 = $&x
  let x = g2db[3*$c + 1]
  echo stage2_db_drv{$c}_f1 = $&x
end
* spread, range and largest step: worst of the three frequencies
let spread = 0
let range = 1e3
let stepmax = -1e3
let stepmin = 1e3
foreach k 0 1 2
  let pmax = -1e3
  let pmin = 1e3
  foreach c 0 1 2 3 4 5 6 7
    let i = 3*$c + $k
    if ph[i] > pmax
      let pmax = ph[i]
    end
    if ph[i] < pmin
      let pmin = ph[i]
    end
  end
  if pmax - pmin > spread
    let spread = pmax - pmin
  end
  let r = gdb[21+$k] - gdb[$k]
  if r < range
    let range = r
  end
  foreach c 1 2 3 4 5 6 7
    let st = gdb[3*$c + $k] - gdb[3*$c - 3 + $k]
    if st > stepmax
      let stepmax = st
    end
    if st < stepmin
      let stepmin = st
    end
  end
end
let x = (vecmax(cm1) - vecmin(cm1))*1000
echo cm1_spread_mv = $&x
echo spread_deg = $&spread
echo range_db = $&range
echo step_max_db = $&stepmax
echo step_min_db = $&stepmin
let x = g1db[22]
echo stage1_db_drv7 = $&x
let x = g2db[22]
echo stage2_db_drv7 = $&x
let x = cin[1]*1e15
echo cin_ff_drv0 = $&x
let x = cin[22]*1e15
echo cin_ff_drv7 = $&x
let x = {$op7}.idd*1000
echo i_vdd_ma_drv7 = $&x
let x = {$op7}.i_s1*1000
echo i_stage1_ma_drv7 = $&x
let x = {$op7}.i_s2*1000
echo i_stage2_ma_drv7 = $&x
.endc
.end
