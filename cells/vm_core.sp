* vm_core: vector modulator core of guidebeam_phaser (first cut, sized at tt 1.8 V 27 C)
* Four NMOS pairs (I+, I-, Q+, Q-; minus pairs with crossed drains) on a shared
* res_high_po load; 31 unit current sources (bit k = 2^k units, one instance each so
* each draws its own mismatch), each bit steered to the I side (vmk=1) or the Q side
* (vmk=0), each side steered to its + or - pair by its sign bit (vm6 = I sign, vm5 = Q
* sign, 1 = negative). Only DC tail current is switched; no switch in the RF path.
* Side currents for read-back: I side = id(xsip) + id(xsin), Q side = id(xsqp) + id(xsqn).
* Bias contract: vbn_dac = gate of a diode-connected copy of XU* (w=8 l=0.5 nf=2) at 100 uA;
* ip/in/qp/qn at DC = vcm, 1.40 V at tt, from a replica of the pair device (1/16 of
* one pair device at 1/16 of its full-code current, on a res_high_po to vss) so the
* tail nodes sit near 0.47 V at every corner. Output CM at tt: vdd - 0.40 V (1.405 V).
.subckt vm_core ip in qp qn vmp vmn vm6 vm5 vm4 vm3 vm2 vm1 vm0 vbn_dac vdd vss

* Load: 2 x res_high_po (w=2.85 l=3.5, about 540 ohm) in parallel per side, interdigitated
* in layout: 270 ohm a side. 1.46 mA a side drops 0.395 V. The drop D alone sets the
* 45-degree codes' compression (their limit is 1/sqrt2 of an axis code's): output 1 dB point
* of code 15 is about 0.52*2*D; D = 0.30 V gave -2.9 dBm, D = 0.395 V gives -0.8 dBm (>= -1).
XRLP1 vdd vmp vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLP2 vdd vmp vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLN1 vdd vmn vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLN2 vdd vmn vss sky130_fd_pr__res_high_po w=2.85 l=3.5

* Pairs: w=36 l=0.15 nf=6: 1.46 mA per device at full code = 40 uA/um, gm/Id 8.0
* (DR-2: the low end of 8-10 for compression; near enough to square law that the 128-code
* gain span is 0.53 dB and the first step off an axis 5.3 deg). Minimum L for fT; input
* 71 fF a port when its pair conducts, 54 fF when off.
* I+ pair: ip drives vmn (inverting stage, so code 31 gives vmp-vmn in phase with ip-in).
XMIP1 vmn ip tip vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMIP2 vmp in tip vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* I- pair: drains crossed
XMIN1 vmp ip tin vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMIN2 vmn in tin vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* Q+ pair
XMQP1 vmn qp tqp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMQP2 vmp qn tqp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* Q- pair: drains crossed
XMQN1 vmp qp tqn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMQN2 vmn qn tqn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* Sign switches (DC tail current only): w=64 l=0.15 nf=8, triode; at the full 2.9 mA
* they drop 52 mV at tt, so the unit sources keep >= 115 mV above Vdsat at every corner.
* XSIP on for I positive (vm6=0), XSIN for I negative, XSQP/XSQN likewise for vm5.
XSIP tip vm6b si vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XSIN tin vm6 si vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XSQP tqp vm5b sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XSQN tqn vm5 sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* Code switches: bit k steers its 2^k units to the I side (vmk=1) or the Q side (vmk=0).
* Width scales with the bit current (2.4 um a unit: 45 mV at tt) so every bit drops the same voltage
* and every unit source sees the same Vds.
XCI0 si vm0 b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCQ0 sq vm0b b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCI1 si vm1 b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
XCQ1 sq vm1b b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
XCI2 si vm2 b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
XCQ2 sq vm2b b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
XCI3 si vm3 b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9
XCQ3 sq vm3b b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9
XCI4 si vm4 b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=16 ad=5.568 as=6.264 pd=43.04 ps=48.42
XCQ4 sq vm4b b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=16 ad=5.568 as=6.264 pd=43.04 ps=48.42

* Unit current sources: w=8 l=0.5 nf=2, mirrored from a 100 uA diode (12.5 uA/um, Vgs 0.83 V,
* Vdsat 0.18 V); at Vds 0.37 V each carries 94 uA (DIBL), 2.91 mA for 31. L=0.5 for output
* resistance and matching; 4 um2 a unit. One instance per unit (own mismatch draw).
* bit 0: 1 unit
XU0_0 b0 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* bit 1: 2 units
XU1_0 b1 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU1_1 b1 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* bit 2: 4 units
XU2_0 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU2_1 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU2_2 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU2_3 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* bit 3: 8 units
XU3_0 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_1 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_2 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_3 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_4 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_5 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_6 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU3_7 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* bit 4: 16 units
XU4_0 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_1 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_2 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_3 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_4 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_5 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_6 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_7 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_8 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_9 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_10 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_11 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_12 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_13 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_14 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XU4_15 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Complement inverters for the steering gates: minimum CMOS (DC logic, no speed need).
XINVP_vm6 vm6b vm6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm6 vm6b vm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm5 vm5b vm5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm5 vm5b vm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm4 vm4b vm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm4 vm4b vm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm3 vm3b vm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm3 vm3b vm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm2 vm2b vm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm2 vm2b vm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm1 vm1b vm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm1 vm1b vm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_vm0 vm0b vm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_vm0 vm0b vm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
Cw_vmp vmp vss 10f
* wire load
Cw_vmn vmn vss 10f
* wire load (tail node: common-mode only)
Cw_tip tip vss 5f
* wire load (tail node: common-mode only)
Cw_tin tin vss 5f
* wire load (tail node: common-mode only)
Cw_tqp tqp vss 5f
* wire load (tail node: common-mode only)
Cw_tqn tqn vss 5f
.ends vm_core
