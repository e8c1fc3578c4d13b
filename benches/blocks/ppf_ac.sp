ppf_ac: ppf loss, I/Q amplitude imbalance and quadrature error at 2.40/2.44/2.48 GHz
* Source: 100 ohm differential, EMF vs = 1 V, 50 ohm in each leg, no DC.
Vs sp sn dc 0 ac 1
Rsp sp rf_inp 50
Vsn sn 0 0
Rsn rf_inn 0 50
* vcm stand-in near the bias's value at tt
Vcm vcm 0 1.40
* vm_core gate load stand-in: 70 fF per output (vm_core input capacitance measured at
* 2.44 GHz, tt: 70-71 fF for a port whose pair carries current, 54 fF when its pairs are
* off, e.g. qp/qn at code 31)
Clip ip 0 70f
Clin in 0 70f
Clqp qp 0 70f
Clqn qn 0 70f
XPPF rf_inp rf_inn ip in qp qn vcm 0 ppf
.control
set num_threads=1
ac lin 3 2.40e9 2.48e9
let vi=v(ip)-v(in)
let vq=v(qp)-v(qn)
* loss = 20 log10(2 |V(ip)-V(in)| / |vs|), vs = 1
let loss=db(2*vi)
let imb=db(vq)-db(vi)
let qerr=(cph(vq)-cph(vi))*180/pi-90
let qabs=vecmax(abs(qerr))
echo "ppf_quad_err_worst_deg = $&qabs"
let k=0
while k < 3
  let f=frequency[k]/1e6
  let l=loss[k]
  let m=imb[k]
  let q=qerr[k]
  echo "ppf_loss_db_$&f = $&l"
  echo "ppf_imbalance_db_$&f = $&m"
  echo "ppf_quad_err_deg_$&f = $&q"
  let k=k+1
end
.endc
.end
