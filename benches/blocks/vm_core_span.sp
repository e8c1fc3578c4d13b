vm_core_span: gain span and worst phase step over all 128 codes at 2.44 GHz
Vdd vdd 0 {vdd}

* quadrature drive at a vcm stand-in: 1 V differential on I and on Q, Q leading by 90 deg
Vip ip 0 dc 1.40 ac 0.5 0
Vin in 0 dc 1.40 ac 0.5 180
Vqp qp 0 dc 1.40 ac 0.5 90
Vqn qn 0 dc 1.40 ac 0.5 270

* the bias's 100 uA reference branch into the core's own diode on vbn_dac
Ib 0 vbn_dac 100u

* driver input stand-in
Clp vmp 0 40f
Cln vmn 0 40f

V6 vm6 0 0
V5 vm5 0 0
V4 vm4 0 0
V3 vm3 0 0
V2 vm2 0 0
V1 vm1 0 0
V0 vm0 0 0
* code inputs through a CMOS driver's 1 kohm
Rvm6 vm6 pvm6 1k
Rvm5 vm5 pvm5 1k
Rvm4 vm4 pvm4 1k
Rvm3 vm3 pvm3 1k
Rvm2 vm2 pvm2 1k
Rvm1 vm1 pvm1 1k
Rvm0 vm0 pvm0 1k
XDUT ip in qp qn vmp vmn pvm6 pvm5 pvm4 pvm3 pvm2 pvm1 pvm0 vbn_dac vdd 0 vm_core

.control
set num_threads=1
op
let vdx = v(vdd)
let idx = -i(vdd) * 1e3
set vdv = "$&vdx"
echo "idd_ma = $&idx"
destroy all

* codes in order of designed phase: a = 31..0 in +I+Q, then -I+Q, -I-Q, +I-Q
setplot const
let gmax = 0
let gmin = 1e9
let step_max = -1e9
let ph_first = 0
let ph_prev = 0
let i = 0
while i < 128
  setplot const
  let c = 31 - i
  if i >= 32
    let c = 64 + i - 32
  end
  if i >= 64
    let c = 96 + 95 - i
  end
  if i >= 96
    let c = 32 + i - 96
  end
  let x6 = $vdv * (floor(c / 64) - 2 * floor(c / 128))
  let x5 = $vdv * (floor(c / 32) - 2 * floor(c / 64))
  let x4 = $vdv * (floor(c / 16) - 2 * floor(c / 32))
  let x3 = $vdv * (floor(c / 8) - 2 * floor(c / 16))
  let x2 = $vdv * (floor(c / 4) - 2 * floor(c / 8))
  let x1 = $vdv * (floor(c / 2) - 2 * floor(c / 4))
  let x0 = $vdv * (c - 2 * floor(c / 2))
  alter v6 dc = $&x6
  alter v5 dc = $&x5
  alter v4 dc = $&x4
  alter v3 dc = $&x3
  alter v2 dc = $&x2
  alter v1 dc = $&x1
  alter v0 dc = $&x0
  ac lin 1 2.44e9 2.44e9
  let g = mag(v(vmp) - v(vmn))
  let ph = cph(v(vmp) - v(vmn)) * 180 / pi
  set gs = "$&g"
  set ps = "$&ph"
  destroy all
  setplot const
  let gv = $gs
  let pv = $ps
  if gv > gmax
    let gmax = gv
  end
  if gv < gmin
    let gmin = gv
  end
  if i = 0
    let ph_first = pv
  else
    let st = pv - ph_prev
    let st = st - 360 * floor((st + 180) / 360)
    if st > step_max
      let step_max = st
    end
  end
  let ph_prev = pv
  let i = i + 1
end
let st = ph_first - ph_prev
let st = st - 360 * floor((st + 180) / 360)
if st > step_max
  let step_max = st
end
let span = 20 * log10(gmax / gmin)
let gmaxdb = 20 * log10(gmax)
let gmindb = 20 * log10(gmin)
echo "codes = $&i"
echo "gain_max_db = $&gmaxdb"
echo "gain_min_db = $&gmindb"
echo "gain_span_db = $&span"
echo "phase_step_max_deg = $&step_max"
.endc
.end
