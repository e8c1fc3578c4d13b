driver_codes: gain range and phase spread of the driver alone over its eight codes, 2.44 GHz
Vdd vdd 0 {vdd}

* the bias's reference currents into the driver's own diodes
Ir1 0 vbn_d1 150u
Ir2 0 vbn_d2 300u

* vm_core stand-in at its output common mode: 270 ohm a side from vdd - 0.40 V
Vsp sp 0 dc {vdd-0.40} ac 0.5
Vsn sn 0 dc {vdd-0.40} ac 0.5 180
Rsp sp vmp 270
Rsn sn vmn 270

* next stage
Rl rf_outp rf_outn 100
Cl rf_outp rf_outn 200f

* code inputs through a CMOS driver's 1 kohm
Vb2 drv2 0 0
Vb1 drv1 0 0
Vb0 drv0 0 0
Rdrv2 drv2 pdrv2 1k
Rdrv1 drv1 pdrv1 1k
Rdrv0 drv0 pdrv0 1k
XDUT vmp vmn rf_outp rf_outn pdrv2 pdrv1 pdrv0 vbn_d1 vbn_d2 vdd 0 driver

.control
set num_threads=1
op
let vdx = v(vdd)
set vsup = "$&vdx"
destroy all
setplot const
let gdb = vector(8)
let ph = vector(8)
let nbad = 0
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*b2
  let b0 = k - 2*floor(k/2)
  let u2 = b2*$vsup
  let u1 = b1*$vsup
  let u0 = b0*$vsup
  alter vb2 dc = $&u2
  alter vb1 dc = $&u1
  alter vb0 dc = $&u0
  destroy all
  op
  * the code must have reached the switches
  let chk = abs(v(pdrv2) - u2) + abs(v(pdrv1) - u1) + abs(v(pdrv0) - u0)
  if chk > 1e-3
    echo driver_codes: code not applied
    let nbad = nbad + 1
  end
  ac lin 1 2.44e9 2.44e9
  let vo = v(rf_outp) - v(rf_outn)
  let gdb[k] = db(vo)
  let ph[k] = 180/pi*cph(vo)
  let k = k + 1
end
if nbad > 0
  echo driver_codes: $&nbad codes not applied, no figures printed
  quit 1
end

* phases unwrapped against drv 0
let pmax = ph[0]
let pmin = ph[0]
let stepmax = 0
let nfall = 0
let k = 1
while k < 8
  let d = ph[k] - ph[0]
  let d = d - 360*floor((d + 180)/360)
  if ph[0] + d > pmax
    let pmax = ph[0] + d
  end
  if ph[0] + d < pmin
    let pmin = ph[0] + d
  end
  let st = gdb[k] - gdb[k-1]
  if st > stepmax
    let stepmax = st
  end
  if st <= 0
    let nfall = nfall + 1
  end
  let k = k + 1
end
let spread = pmax - pmin
let range = gdb[7] - gdb[0]
let g0 = gdb[0]
echo "range_db = $&range"
echo "spread_deg = $&spread"
echo "step_max_db = $&stepmax"
echo "falling_steps = $&nfall"
echo "gain_drv0_db = $&g0"
.endc
.end
