.subckt ppf rf_inp rf_inn ip in qp qn vcm vss

* coupling caps
* about 2.0 pF, 10x the stage-1 input: under 0.1 dB lost, 6 ns with the CM resistors.
* Two units a side within the kit's 30 um; bottom plates on the pins, where the
* source's 50 ohm drives their parasitic
XCACP1 ap rf_inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCACP2 ap rf_inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCACN1 an rf_inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCACN2 an rf_inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* CM resistors to vcm, about 3.0 kohm: 30x the RF impedance at ap/an
XRCMP ap vcm vss sky130_fd_pr__res_high_po w=1.41 l=11.8
XRCMN an vcm vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* stage 1, pole 2.2 GHz
* Driven as (ap, ap, an, an), its outputs are equal at every frequency and 90 degrees
* apart at the pole. Output k takes R from input k and C from input k-1, so qp leads ip.
* 300 ohm, 241 fF: least loss between the 50 ohm source and stage 2's load
XR10 ap s0 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC10 an s0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR11 ap s1 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC11 ap s1 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR12 an s2 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC12 ap s2 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XR13 an s3 vss sky130_fd_pr__res_high_po w=5.73 l=4
XC13 an s3 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* stage 2, pole 2.7 GHz, flattens the phase over the band and the R and C corners
* 500 ohm, 118 fF: least loss into the 65-80 fF gate load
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
