.subckt vm_core ip in qp qn vmp vmn vm6 vm5 vm4 vm3 vm2 vm1 vm0 vbn_dac vdd vss

* loads
* about 540 ohm each, 270 ohm a side: 1.46 mA drops 0.395 V, which sets the output 1 dB point
XRLP1 vdd vmp vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLP2 vdd vmp vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLN1 vdd vmn vss sky130_fd_pr__res_high_po w=2.85 l=3.5
XRLN2 vdd vmn vss sky130_fd_pr__res_high_po w=2.85 l=3.5

* pairs
* 40 uA/um at full code, gm/Id 8: near square law for a small code span; minimum L for fT
* I+ pair drives vmn, so code 31 puts vmp - vmn in phase with ip - in
XMIP1 vmn ip tip vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMIP2 vmp in tip vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* I- pair, drains crossed
XMIN1 vmp ip tin vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMIN2 vmn in tin vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* Q+ pair
XMQP1 vmn qp tqp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMQP2 vmp qn tqp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* Q- pair, drains crossed
XMQN1 vmp qp tqn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMQN2 vmn qn tqn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* sign switches
* triode, 52 mV at the full 2.9 mA; vm6 and vm5 high select the minus pairs
* four 16 um fingers: static gates, and each finger extracts as a device
XSIP tip vm6b si vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XSIN tin vm6 si vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XSQP tqp vm5b sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XSQN tqn vm5 sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* code switches
* 2.4 um a unit of current, so every bit drops 42 to 45 mV
* fingers of 2.4 to 9.6 um: each finger extracts as a device
XCI0 si vm0 b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCQ0 sq vm0b b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCI1 si vm1 b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XCQ1 sq vm1b b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XCI2 si vm2 b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XCQ2 sq vm2b b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XCI3 si vm3 b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56
XCQ3 sq vm3b b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56
XCI4 si vm4 b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34
XCQ4 sq vm4b b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34

* unit sources
* mirrored from a 100 uA diode on vbn_dac; L=0.5 for output resistance and matching;
* one instance a unit, each with its own mismatch; a single 8 um finger
* bit 0
XU0_0 b0 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 1
XU1_0 b1 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU1_1 b1 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 2
XU2_0 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_1 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_2 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_3 b2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 3
XU3_0 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_1 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_2 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_3 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_4 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_5 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_6 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_7 b3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 4
XU4_0 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_1 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_2 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_3 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_4 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_5 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_6 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_7 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_8 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_9 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_10 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_11 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_12 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_13 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_14 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_15 b4 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* complement inverters
* minimum size: static code levels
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
.ends vm_core
