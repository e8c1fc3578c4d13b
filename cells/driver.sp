* driver: two-stage resistively loaded driver with a 3-bit gain array in stage 1
* (architecture section 3). drv = 0 least gain, 7 most.
*
* Stage 1: NMOS pair M1A/M1B on res_high_po loads R1A/R1B, Cgd neutralised by the
*   cross-coupled MIM caps CNA/CNB. Tail = base source MT0 + array legs a..e. A leg
*   that is off is steered to the dump pair MDA/MDB, whose gates sit at the input
*   common mode (tap vci) and whose drains are the stage-1 outputs, so each load
*   resistor always carries half of the whole array current: the stage-1 output
*   CM and load current do not move with the code (DR-10).
* Stage 2: NMOS pair M2A/M2B, loads R2A/R2B, fixed tail MT2, DC-coupled to stage 1.
*
* Current unit: one finger 4/0.5 mirrored from vbn_d1 or vbn_d2 carries 25 uA.
* Reference expected on vbn_d1 and on vbn_d2 (each): one diode-connected
*   sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
*   fed with 100 uA (4 fingers of the same 4/0.5 unit).
*
* Stage-1 tail in units (25 uA): base 71; a = 8 (drv0); b = 17 (drv1); c = 36 (drv2);
*   d = 5 (drv0 and drv2); e = 10 (drv1 and drv2).
*   code 0..7 -> 71 79 88 96 107 120 133 146 units: near-equal ratios (1.09-1.12)
*   give near-equal dB steps; plain binary legs reach only about 3.1 dB with
*   steps <= 0.6 dB (DR-9), the two AND legs (series switches) lift the upper half.
* The only switches are in the DC tail paths; none carries the RF signal.

.subckt driver vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss

*** stage 1 pair and load
* W=56 (14 x 4 um), L=0.15: gm about 17 mS at 1.8 mA/side (drv 7) gives stage-1 gain
* +7.6 dB with R1 = 200 ohm; gm/Id read 9.4 at drv 7, 13 at drv 0 (moderate).
XM1A s1n vmp tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XM1B s1p vmn tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* R1 about 200 ohm (59 ohm heads + 141 ohm body): top of the DR-1 range for gain;
* drop 0.36 V at 1.8 mA/side (every code) puts the stage-2 gates at vdd - 0.36 V.
XR1A vdd s1n vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1B vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* neutralisation: 2.5 x 2.5 um MIM, about 12.5 fF = Cgd of M1 (overlap + fringe);
* read: input C change drv 0 -> 7 is 1.5 fF/side with it, 11.6 fF/side with a
* 0.3 x 0.3 um cap in its place.
XCNA s1n vmn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCNB s1p vmp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* tail node bypass, 50 x 50 um MIM (about 5 pF, 13 ohm at 2.44 GHz): the pair acts
* pseudo-differential at RF; stage-1 compression at drv 0 rises by about 1.4 dB.
XCT1 tl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

*** dump pair: takes the array current that is not in the tail, splits it equally
* into the two loads. W=16 (4 x 4 um): carries up to 1.9 mA (drv 0); small enough
* to load s1p/s1n little, wide enough that td stays about 0.35 V at ss 1.62 V 85 C.
XMDA s1n vci td vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDB s1p vci td vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* input CM tap for the dump gates, about 11 kohm each: loads the 120 ohm vm_core
* output by under 1 %; the differential signal cancels at vci.
XRCA vmp vci vss sky130_fd_pr__res_high_po w=0.35 l=10
XRCB vmn vci vss sky130_fd_pr__res_high_po w=0.35 l=10

*** stage-1 base current: 71 units, always in the tail (1.78 mA nominal)
XMT0 tl vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=284 l=0.5 nf=71 ad=41.76 as=41.76 pd=308.9 ps=308.9

*** complements of the code bits (min-size inverters; they drive DC switch gates only)
XMI0P drv0b drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N drv0b drv0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P drv1b drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N drv1b drv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P drv2b drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N drv2b drv2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*** array legs. Switch width about 1 um per unit (series switches 2 um per unit):
* on-resistance drop under 40 mV, so each leg source keeps >= 140 mV of margin.
* leg a: 8 units (0.2 mA), drv0
XMTa xa vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMSa1 tl drv0 xa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSa0 td drv0b xa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* leg b: 17 units (0.425 mA), drv1
XMTb xb vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=68 l=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22
XMSb1 tl drv1 xb vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=3 ad=3.287 as=3.287 pd=23.83 ps=23.83
XMSb0 td drv1b xb vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=3 ad=3.287 as=3.287 pd=23.83 ps=23.83
* leg c: 36 units (0.9 mA), drv2
XMTc xc vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
XMSc1 tl drv2 xc vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=7 ad=5.966 as=5.966 pd=43.46 ps=43.46
XMSc0 td drv2b xc vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=7 ad=5.966 as=5.966 pd=43.46 ps=43.46
* leg d: 5 units (0.125 mA), on only for drv0 AND drv2 (two series switches to tl,
* two parallel switches to td on drv0b OR drv2b: exactly one path conducts)
XMTd xd vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSd1 yd drv2 xd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSd2 tl drv0 yd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSd3 td drv0b xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSd4 td drv2b xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* leg e: 10 units (0.25 mA), on only for drv1 AND drv2
XMTe xe vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMSe1 ye drv2 xe vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMSe2 tl drv1 ye vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMSe3 td drv1b xe vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSe4 td drv2b xe vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

*** stage 2
* W=90 (18 x 5 um), L=0.15: gm/Id about 8 at 4.1 mA/side, gain into the
* 100 ohm || 200 fF load +0.27 dB at tt (budget >= -1 dB); its gate C with R1
* sets the stage-1 pole shared by every code.
XM2A rf_outn s1p t2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XM2B rf_outp s1n t2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* tail 340 units (8.5 mA nominal, 8.2 mA read at tt): the budget's ceiling, since
* stage-2 compression is set by its tail current (see design notes)
XMT2 t2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=1360 l=0.5 nf=340 ad=197.2 as=198.4 pd=1459 ps=1467
* R2 about 150 ohm (59 ohm heads + 91 ohm body): drop 0.61 V keeps stage 2 out of
* triode at ff 85 C with the gate at vdd - 0.36 V.
XR2A vdd rf_outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36
XR2B vdd rf_outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36

*** wire loads (removed once the block is drawn)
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
