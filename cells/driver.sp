.subckt driver vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss

*** STAGE 1
* pair at gm/Id 8.9 (drv 7) to 10.3 (drv 0)
XM1A s1n vmp tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XM1B s1p vmn tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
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
XMDA s1n vci td vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMDB s1p vci td vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* input common-mode tap, 11 kohm a side
XRCA vmp vci vss sky130_fd_pr__res_high_po w=0.35 l=10
XRCB vmn vci vss sky130_fd_pr__res_high_po w=0.35 l=10

*** STAGE-1 TAIL
* One unit is a 4/0.5 finger mirrored from vbn_d1, 25 uA. Code k adds 6k units to the
* base 122, so 122 to 164 units give 1.4 dB of gain in steps of 0.19-0.22 dB at tt.
* base, 122 units, so drv 0 keeps 74 % of the drv-7 current
XMT0 tl vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=488 l=0.5 nf=122 ad=70.76 as=71.92 pd=523.38 ps=531.96

* code complements
XMI0P drv0b drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N drv0b drv0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P drv1b drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N drv1b drv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P drv2b drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N drv2b drv2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each leg is steered to the tail or to the dump pair. The switches are 2 um a unit,
* so a leg source keeps 87 mV over Vdsat at ss, 1.62 V, 85 C.
* leg a, 6 units
XMTa xa vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMSa1 tl drv0 xa vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSa0 td drv0b xa vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* leg b, 12 units
XMTb xb vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMSb1 tl drv1 xb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMSb0 td drv1b xb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* leg c, 24 units
XMTc xc vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMSc1 tl drv2 xc vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMSc0 td drv2b xc vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

*** STAGE 2
* pair, 80 um at gm/Id 7.1. A wider pair has less Vds - Vdsat at full swing, where
* stage 1 lifts one gate to about vdd - 0.11 V.
XM2A rf_outn s1p t2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM2B rf_outp s1n t2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* tail, 360 units of 4/0.35 from vbn_d2. Its 8.4 mA sets stage-2 compression, and
* l=0.35 keeps Vdsat low with no signal at ss, 1.62 V, 85 C.
XMT2 t2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=1440 l=0.35 nf=360 ad=208.8 as=210 pd=1544 ps=1553
* loads, 137 ohm for a 0.58 V drop, so the pair keeps its margin at full swing
* with high-R passives
XR2A vdd rf_outn vss sky130_fd_pr__res_high_po w=5.73 l=1.14
XR2B vdd rf_outp vss sky130_fd_pr__res_high_po w=5.73 l=1.14

*** WIRE LOADS
* wire load
CWvmp vmp vss 10f
* wire load
CWvmn vmn vss 10f
* wire load
CWs1p s1p vss 10f
* wire load
CWs1n s1n vss 10f
* wire load
CWop rf_outp vss 10f
* wire load
CWon rf_outn vss 10f

.ends driver
