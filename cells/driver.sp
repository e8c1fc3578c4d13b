.subckt driver vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss

*** STAGE 1
* pair at gm/Id 8.9 (drv 7) to 10.3 (drv 0); eight 7.25 um fingers, gate about 100 ohm
XM1A s1n vmp tl vss sky130_fd_pr__nfet_01v8 w=58 l=0.15 nf=8 ad=8.41 as=10.51 pd=60.32 ps=75.4
XM1B s1p vmn tl vss sky130_fd_pr__nfet_01v8 w=58 l=0.15 nf=8 ad=8.41 as=10.51 pd=60.32 ps=75.4
* loads, 200 ohm for a 0.39 V drop at every code
XR1A vdd s1n vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1B vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* neutralisation, 12.5 fF to match Cgd of the pair
XCNA s1n vmn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCNB s1p vmp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* tail bypass, 5 pF so the pair is pseudo-differential at RF; three units of the
* kit's largest size, bottom plate on vss
XCT1A tl vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCT1B tl vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCT1C tl vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

*** DUMP PAIR
* The array current that the code leaves out of the tail flows through this pair into
* both loads, so the stage-1 load current and output common mode do not move with code.
* 20 um for the pair's current density at drv 0
XMDA s1n vci td vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDB s1p vci td vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input common-mode tap, 11 kohm a side
XRCA vmp vci vss sky130_fd_pr__res_high_po w=0.35 l=10
XRCB vmn vci vss sky130_fd_pr__res_high_po w=0.35 l=10

*** STAGE-1 TAIL
* One unit is a 24/0.5 finger, 150 uA, mirrored from XRD1. Code k adds k units to the
* base 20, so 20 to 27 units give about 1.4 dB of gain in steps of about 0.2 dB.
* reference, fed 150 uA by the bias
XRD1 vbn_d1 vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* base, 20 units, so drv 0 keeps 74 % of the drv-7 current
XMT0 tl vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=20 ad=69.6 as=76.56 pd=485.8 ps=534.4

* code complements
XMI0P drv0b drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N drv0b drv0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P drv1b drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N drv1b drv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P drv2b drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N drv2b drv2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each leg is steered to the tail or to the dump pair. The switches are 12 um a unit,
* so a leg source keeps its margin at ss, 1.62 V, 85 C.
* leg a, 1 unit
XMTa xa vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSa1 tl drv0 xa vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSa0 td drv0b xa vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* leg b, 2 units
XMTb xb vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
XMSb1 tl drv1 xb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSb0 td drv1b xb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* leg c, 4 units
XMTc xc vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
XMSc1 tl drv2 xc vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
XMSc0 td drv2b xc vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16

*** STAGE 2
* pair, 87.6 um at gm/Id 7.1. A wider pair has less Vds - Vdsat at full swing, where
* stage 1 lifts one gate to about vdd - 0.11 V. Twelve 7.3 um fingers, gate about 65 ohm.
XM2A rf_outn s1p t2 vss sky130_fd_pr__nfet_01v8 w=87.6 l=0.15 nf=12 ad=12.7 as=14.82 pd=91.08 ps=106.3
XM2B rf_outp s1n t2 vss sky130_fd_pr__nfet_01v8 w=87.6 l=0.15 nf=12 ad=12.7 as=14.82 pd=91.08 ps=106.3
* reference, fed 300 uA by the bias
XRD2 vbn_d2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* tail, 30 fingers of 48/0.35. Its 8.4 mA sets stage-2 compression, and l=0.35 keeps
* Vdsat low with no signal at ss, 1.62 V, 85 C.
XMT2 t2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=1440 l=0.35 nf=30 ad=208.8 as=222.7 pd=1449 ps=1545
* loads, 137 ohm for a 0.58 V drop, so the pair keeps its margin at full swing
* with high-R passives
XR2A vdd rf_outn vss sky130_fd_pr__res_high_po w=5.73 l=1.14
XR2B vdd rf_outp vss sky130_fd_pr__res_high_po w=5.73 l=1.14

.ends driver
