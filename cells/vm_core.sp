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
XSIN tin vm6t si vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XSQP tqp vm5b sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XSQN tqn vm5t sq vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* code switches
* 2.4 um a unit of current, so every bit drops 42 to 45 mV
* fingers of 2.4 to 9.6 um: each finger extracts as a device
XCI0 si vm0t b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCQ0 sq vm0b b0 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XCI1 si vm1t b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XCQ1 sq vm1b b1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XCI2 si vm2t b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XCQ2 sq vm2b b2 vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XCI3 si vm3t b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56
XCQ3 sq vm3b b3 vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.784 as=5.568 pd=19.78 ps=39.56
XCI4 si vm4t b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34
XCQ4 sq vm4b b4 vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34

* unit sources
* mirrored from a 100 uA diode on vbn_dac; L=0.5 for output resistance and matching;
* one instance a unit, each with its own mismatch; a single 8 um finger
* reference diode of the units: their finger, in the centre row beside bit 0
XRDAC vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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

* switch drivers, one alike for every pair; the pin drives PB and N1 only
* vmKb, the complement gate, rises straight from the pin and falls only through the
* resistor into vmKi; vmKt, the true gate, follows vmKi one stage later, and vmKi follows
* vmKb up through the same resistor: each gate rises before the other falls
* vm6
* 4 um: a 64 um sign gate up in about 0.3 ns
XPB6 vm6b vm6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um: pulls vmKi down against the resistor's 0.2 mA
XN16 vm6i vm6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=10, about 9.5 kohm: 1.3 ns on a sign gate, 0.15 ns on bit 0
XR6 vm6b vm6i vss sky130_fd_pr__res_high_po w=0.35 l=10
* 6 um: the true gate up in about 0.3 ns, while its complement is still above 1.2 V
XP26 vm6t vm6i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.6 um: a slow fall, which starts only when vmKi is up
XN26 vm6t vm6i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm5
XPB5 vm5b vm5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN15 vm5i vm5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5 vm5b vm5i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP25 vm5t vm5i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN25 vm5t vm5i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm4
XPB4 vm4b vm4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN14 vm4i vm4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 vm4b vm4i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP24 vm4t vm4i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN24 vm4t vm4i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm3
XPB3 vm3b vm3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN13 vm3i vm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 vm3b vm3i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP23 vm3t vm3i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN23 vm3t vm3i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm2
XPB2 vm2b vm2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN12 vm2i vm2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 vm2b vm2i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP22 vm2t vm2i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN22 vm2t vm2i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm1
XPB1 vm1b vm1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN11 vm1i vm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 vm1b vm1i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP21 vm1t vm1i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN21 vm1t vm1i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* vm0
XPB0 vm0b vm0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN10 vm0i vm0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR0 vm0b vm0i vss sky130_fd_pr__res_high_po w=0.35 l=10
XP20 vm0t vm0i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN20 vm0t vm0i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends vm_core
