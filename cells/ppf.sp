* ppf: input network and two-stage RC-CR polyphase of guidebeam_phaser (first cut, tt)
* rf_inp/rf_inn (100 ohm differential source, no DC) -> MIM coupling caps -> CM bias
* resistors to vcm -> stage 1 (pole 2.2 GHz) -> stage 2 (pole 2.7 GHz) -> ip in qp qn.
* Stage 1 is driven as (ap, ap, an, an): its outputs are equal in amplitude at every
* frequency (all-pass), 90 degrees apart at its pole; stage 2 flattens the phase over the
* band and the R/C corners. Output k of a stage takes R from input k and C from input
* k-1, so qp leads ip by 90 degrees (Q = +j I, as the vm code law assumes).
* Load assumed: the vm_core gates, 54-71 fF per output (measured on vm_core at
* 2.44 GHz, code dependent), plus the 10 fF wire loads below.
* DC: no current flows, every node sits at vcm.
.subckt ppf rf_inp rf_inn ip in qp qn vcm vss

* Coupling caps: 31.2 x 31.2 um MIM, about 2.0 pF: 10x the stage-1 input capacitance,
* so under 0.1 dB is lost; tau with the CM resistors 3.0 k x 2.0 pF = 6 ns (budget 20 ns).
XCACP rf_inp ap sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
XCACN rf_inn an sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
* CM bias resistors to vcm, about 3.0 k each: 30x the RF impedance at ap/an (little loss);
* vcm network tau 1.5 k x 4 pF = 6 ns (budget 15 ns).
XRCMP ap vcm vss sky130_fd_pr__res_high_po w=1.41 l=11.8
XRCMN an vcm vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* Stage 1: R1 = 300 ohm (w=5.73 l=4), C1 = 241 fF (10.8 x 10.8 um): pole 2.2 GHz.
* R1 sets the load on the 50 ohm source legs; 300 ohm balanced stage-1 loss against
* stage-2 loading (swept 200-500 ohm, least loss near 300).
XR10 ap s0 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC10 an s0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR11 ap s1 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC11 ap s1 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR12 an s2 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC12 ap s2 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR13 an s3 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC13 an s3 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* Stage 2: R2 = 500 ohm (w=2.85 l=3.15), C2 = 118 fF (7.57 x 7.57 um): pole 2.7 GHz.
* R2 about 500 ohm gives the least loss into the 65-80 fF gate load (swept 300-800).
XR20 s0 ip vss sky130_fd_pr__res_high_po w=2.85 l=3.15
XC20 s3 ip sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57
XR21 s1 qp vss sky130_fd_pr__res_high_po w=2.85 l=3.15
XC21 s0 qp sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57
XR22 s2 in vss sky130_fd_pr__res_high_po w=2.85 l=3.15
XC22 s1 in sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57
XR23 s3 qn vss sky130_fd_pr__res_high_po w=2.85 l=3.15
XC23 s2 qn sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57

* wire load
Cw_ap ap vss 10f
* wire load
Cw_an an vss 10f
* wire load
Cw_s0 s0 vss 5f
* wire load
Cw_s1 s1 vss 5f
* wire load
Cw_s2 s2 vss 5f
* wire load
Cw_s3 s3 vss 5f
* wire load (route ppf -> vm_core gates)
Cw_ip ip vss 10f
* wire load (route ppf -> vm_core gates)
Cw_in in vss 10f
* wire load (route ppf -> vm_core gates)
Cw_qp qp vss 10f
* wire load (route ppf -> vm_core gates)
Cw_qn qn vss 10f
.ends ppf
