drvphase: driver phase and gain across its eight codes, whole channel, code 31
.include cells/phaser_channel.sp
.include benches/fixture.inc
* differential EMF vs = 1 (ac), no DC
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Ven en 0 {vdd}
* code 31: +I, a = 31 (vm6 = 0, vm5 = 0, vm4..vm0 = 1)
Vvm6 vm6 0 0
Vvm5 vm5 0 0
Vvm4 vm4 0 {vdd}
Vvm3 vm3 0 {vdd}
Vvm2 vm2 0 {vdd}
Vvm1 vm1 0 {vdd}
Vvm0 vm0 0 {vdd}
Vdrv2 drv2 0 0
Vdrv1 drv1 0 0
Vdrv0 drv0 0 0
.control
set num_threads=1
op
let vdc = v(vdd)
set vsup = $&vdc
* results live in the const plot, which `destroy all` keeps
setplot const
let vhi = $vsup
let ph = vector(24)*0
let gdb = vector(24)*0
let k = 0
while k < 8
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*b2
  let b0 = k - 2*floor(k/2)
  let v2 = b2*vhi
  let v1 = b1*vhi
  let v0 = b0*vhi
  alter vdrv2 dc = $&v2
  alter vdrv1 dc = $&v1
  alter vdrv0 dc = $&v0
  destroy all
  ac lin 3 2.40e9 2.48e9
  let s21 = 2*(v(rf_outp) - v(rf_outn))
  let p = 180/pi*cph(s21)
  let g = db(s21)
  let ph[3*k] = p[0]
  let ph[3*k+1] = p[1]
  let ph[3*k+2] = p[2]
  let gdb[3*k] = g[0]
  let gdb[3*k+1] = g[1]
  let gdb[3*k+2] = g[2]
  let k = k + 1
end
* phases are unwrapped per frequency against drv 0 before the spread is taken
let spread = 0
let f = 0
while f < 3
  let pmax = ph[f]
  let pmin = ph[f]
  let k = 1
  while k < 8
    let d = ph[3*k+f] - ph[f]
    let d = d - 360*floor((d + 180)/360)
    let pk = ph[f] + d
    if pk > pmax
      let pmax = pk
    end
    if pk < pmin
      let pmin = pk
    end
    let k = k + 1
  end
  if pmax - pmin > spread
    let spread = pmax - pmin
  end
  let f = f + 1
end
let stepmax = 0
let stepmin = 100
let k = 1
while k < 8
  let st = gdb[3*k+1] - gdb[3*k-2]
  if abs(st) > stepmax
    let stepmax = abs(st)
  end
  if st < stepmin
    let stepmin = st
  end
  let k = k + 1
end
let range = gdb[22] - gdb[1]
let g0 = gdb[1]
let g7 = gdb[22]
echo "spread_deg = $&spread"
echo "range_db = $&range"
echo "step_max_db = $&stepmax"
echo "step_min_db = $&stepmin"
echo "gain_drv0_db = $&g0"
echo "gain_drv7_db = $&g7"
.endc
.end
