vm_core_ac: vm_core gain and phase for a few codes from ideal quadrature drive, supply current
* Supply and code levels follow the header's vdd.
Vdd vdd 0 {vdd}
* Ideal quadrature drive at vcm: 1 V differential on I and on Q, Q leads I by 90 deg
* (as the ppf delivers). Gain = 20 log10 |V(vmp)-V(vmn)| per volt of I (or Q) input.
* vcm stand-in near the bias's value at tt
Vip ip 0 dc 1.40 ac 0.5 0
Vin in 0 dc 1.40 ac 0.5 180
Vqp qp 0 dc 1.40 ac 0.5 90
Vqn qn 0 dc 1.40 ac 0.5 270
* the bias's 100 uA reference branch into the core's own diode on vbn_dac
Ib 0 vbn_dac 100u
* driver stage-1 input stand-in: 40 fF from each output to vss
Clp vmp 0 40f
Cln vmn 0 40f
* code sources vm6..vm0 (0 or vdd), set per code below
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
* read the supply back from an operating point, then drop that plot
op
let vdx=v(vdd)
set vdv = "$&vdx"
destroy all
set ph31 = 0
foreach c 31 15 16 0 30 1 95 32
* scalars for the code live in the const plot (never destroyed)
  setplot const
  let cc=$c
  let x6=$vdv*(floor(cc/64)-2*floor(cc/128))
  let x5=$vdv*(floor(cc/32)-2*floor(cc/64))
  let x4=$vdv*(floor(cc/16)-2*floor(cc/32))
  let x3=$vdv*(floor(cc/8)-2*floor(cc/16))
  let x2=$vdv*(floor(cc/4)-2*floor(cc/8))
  let x1=$vdv*(floor(cc/2)-2*floor(cc/4))
  let x0=$vdv*(cc-2*floor(cc/2))
  alter v6 dc = $&x6
  alter v5 dc = $&x5
  alter v4 dc = $&x4
  alter v3 dc = $&x3
  alter v2 dc = $&x2
  alter v1 dc = $&x1
  alter v0 dc = $&x0
  op
  let idd=-i(vdd)*1e3
  let vsi=v(xdut.si)
  let vsq=v(xdut.sq)
  let cm=(v(vmp)+v(vmn))/2
  echo "vm_idd_ma_c$c = $&idd"
  echo "vm_si_v_c$c = $&vsi"
  echo "vm_sq_v_c$c = $&vsq"
  echo "vm_out_cm_v_c$c = $&cm"
  destroy all
  ac lin 1 2.44e9 2.44e9
  let g=v(vmp)-v(vmn)
  let gdb=db(g)
  let ph=cph(g)*180/pi
  if $c = 31
    set ph31 = "$&ph"
  end
  let phr=ph-$ph31
  let phr=phr-360*floor((phr+180)/360)
  echo "vm_gain_db_c$c = $&gdb"
  echo "vm_phase_deg_c$c = $&ph"
  echo "vm_phase_rel31_deg_c$c = $&phr"
  destroy all
end
.endc
.end
