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
* Input: vm_core's resistive load, about 270 ohm a side at a DC common mode of
*   about vdd - 0.40 V (1.42 V at tt, 1.19 V at ss 1.62 V 85 C).
* Current unit: one finger 4/0.5 mirrored from vbn_d1 or vbn_d2 carries 25 uA.
* Reference expected on vbn_d1 and on vbn_d2 (each device): one diode-connected
*   sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
*   fed with 100 uA (4 fingers of the same 4/0.5 unit); vbn_d2 has two of them.
*
* Compression (DR-2, DR-3). The bounding pair code 31 at drv 0 is set by stage 1 at
*   its least tail current and by stage 2. Stage 1 at drv 0 compresses at about its
*   drv-0 tail current times R1, so with R1 at the top of the DR-1 range its 1 dB
*   point is (drv-0 share of the array) x (whole-array current x R1): the range is
*   held near 3.1-3.3 dB (not 3.5-3.7) and the whole array is 4.4 mA. Stage 2 is
*   limited by its tail current into R2 || 50 ohm.
* Stage-1 tail in units (25 uA): base 90; a = 10 (drv0); b = 20 (drv1); c = 42 (drv2);
*   d = 5 (drv0 and drv2); e = 9 (drv1 and drv2).
*   code 0..7 -> 90 100 110 120 132 147 161 176 units: ratios 1.09-1.11, near-equal
*   dB steps (0.40-0.54 dB read); the two AND legs (series switches) lift the
*   upper half, which binary legs alone can't do with steps <= 0.6 dB (DR-9).
* The only switches are in the DC tail paths; none carries the RF signal.

.subckt driver vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss

*** stage 1 pair and load
* W=56 (14 x 4 um), L=0.15: gm/Id read 8.6 at drv 7 (2.1 mA/side) and 11.7 at drv 0
* (1.08 mA/side) at tt. A wider pair gave more range per current ratio but
* compressed earlier at drv 0 (W=72: range +0.17 dB, stage-1 1 dB point -0.16 dB).
XM1A s1n vmp tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XM1B s1p vmn tl vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* R1 about 200 ohm (73 ohm heads + 127 ohm body): top of the DR-1 range, since the
* stage-1 1 dB point scales with R1; drop 0.42 V at 2.2 mA/side (every code) puts the
* stage-2 gates at vdd - 0.42 V (read 1.38 V at tt, 1.16-1.17 V at ss 1.62 V 85 C).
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

*** dump pair: takes the array current that is not in the tail (up to 2.2 mA at
* drv 0), splits it equally into the two loads. W=32 (8 x 4 um): at drv 0 its
* source td sits about 40 mV below the tail node tl, so a leg source keeps about
* 75 mV above Vdsat in either position at ss 1.62 V 85 C; W=16 left the legs in the
* dump position 6 mV there (the input CM is vdd - 0.40 V, not the 1.55 V first
* assumed). Its state changes the s1p/s1n load with code: spread 0.48 deg with W=16,
* 0.84 deg with W=32 (budget 2 deg).
XMDA s1n vci td vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMDB s1p vci td vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* input CM tap for the dump gates, about 11 kohm each: loads the 270 ohm vm_core
* output by about 2.5 %; the differential signal cancels at vci.
XRCA vmp vci vss sky130_fd_pr__res_high_po w=0.35 l=10
XRCB vmn vci vss sky130_fd_pr__res_high_po w=0.35 l=10

*** stage-1 base current: 90 units, always in the tail (2.25 mA nominal, 2.17 read at tt)
XMT0 tl vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7

*** complements of the code bits (min-size inverters; they drive DC switch gates only)
XMI0P drv0b drv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N drv0b drv0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P drv1b drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N drv1b drv1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P drv2b drv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N drv2b drv2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*** array legs. Switch width about 1 um per unit (series switches 2 um per unit):
* on-resistance drop under 40 mV, so each leg source keeps its margin in either position.
* leg a: 10 units (0.25 mA), drv0
XMTa xa vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMSa1 tl drv0 xa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSa0 td drv0b xa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* leg b: 20 units (0.5 mA), drv1
XMTb xb vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XMSb1 tl drv1 xb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSb0 td drv1b xb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* leg c: 42 units (1.05 mA), drv2
XMTc xc vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8
XMSc1 tl drv2 xc vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88
XMSc0 td drv2b xc vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88
* leg d: 5 units (0.125 mA), on only for drv0 AND drv2 (two series switches to tl,
* two parallel switches to td on drv0b OR drv2b: exactly one path conducts)
XMTd xd vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSd1 yd drv2 xd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSd2 tl drv0 yd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSd3 td drv0b xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSd4 td drv2b xd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* leg e: 9 units (0.225 mA), on only for drv1 AND drv2
XMTe xe vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMSe1 ye drv2 xe vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMSe2 tl drv1 ye vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMSe3 td drv1b xe vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XMSe4 td drv2b xe vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

*** stage 2
* W=90 (18 x 5 um), L=0.15: gm/Id read 7.6 at 4.25 mA/side at tt. Wider raises the
* stage-2 gain (and so stage 1's 1 dB point referred to the output) but lowers its
* Vgs: W=100 left XM2A/B 50 mV and W=110 31 mV of Vds - Vdsat at full swing (ss,
* 1.98 V, 85 C), where the stage-1 output on one side rises to about vdd - 0.12 V.
* Its gate C with R1 sets the stage-1 pole shared by every code.
XM2A rf_outn s1p t2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XM2B rf_outp s1n t2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* tail 360 units (9.0 mA nominal, 8.5 mA read at tt): stage-2 compression is set by
* its tail current into R2 || 50 ohm; 360 rather than 340 units lifts it about 0.4 dB
* and keeps the channel at 29 mW. A tail bypass cap (pseudo-differential, as in
* stage 1) did not help here: 10 pF moved stage 2 by -0.1 dB and took 19 mV of the
* XM2A/B margin. L=0.35 (not the array's 0.5): at ss, 1.62 V, 85 C with no signal the
* tail node sits lowest, and l=0.5 left XMT2 42 mV of Vds - Vdsat; l=0.35 lowers its
* Vdsat (and its gate load on vbn_d2). Its references in bias are l=0.35 to match.
XMT2 t2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=1440 l=0.35 nf=360 ad=208.8 as=210 pd=1544 ps=1553
* R2 about 142 ohm (73 ohm heads + 69 ohm body): drop 0.60 V at 4.25 mA/side, as
* before with 150 ohm at 4.1 mA: the drop, not R2, sets the XM2A/B margin at full
* swing (R2 129 ohm at 340 units gave +89 mV of margin but -0.3 dB of compression).
XR2A vdd rf_outn vss sky130_fd_pr__res_high_po w=5.73 l=1.22
XR2B vdd rf_outp vss sky130_fd_pr__res_high_po w=5.73 l=1.22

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
