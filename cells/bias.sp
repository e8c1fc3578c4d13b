.subckt bias iref en vbn_dac vbn_d1 vbn_d2 vcm vdd vss

* enable inverter
XINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref diode, always on
* W/L=16 for a low Vdsat: its master copy must hold 100 uA with vbp at 0.32 V; l=2 for
* matching, as vcm moves about 8 mV for each mV of master mismatch
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* master branch, 100 uA: vbp's gates slew from it at wake-up
XN1 nm iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XSEN vbp en nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four fingers of 10 um, 25 uA each as in every copy
XP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* reference branches, 25 uA a 10 um finger of the master's
* l=0.8 for output resistance: about 1% over the supply range (l=0.35 gave 6%)
XPDAC vbn_dac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 150 uA into the driver's stage-1 reference, one finger of its array
XPD1 vbn_d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.8 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 300 uA into the driver's stage-2 reference, one finger of its tail
XPD2A vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.8 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XPD2B vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.8 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* vcm regulator: the ppf's CM network is its dominant pole, so no compensation cap
* 11 uA into the sense device: two copies of the master's 10 um finger in series
XPRA xpm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRB xs vbp xpm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense device: the vm_core pair's length; 0.42 um fingers raise its Vgs 40 mV (narrow-
* channel threshold), which keeps it saturated under xs at 1.98 V and 85 C
XMS xs vcm ncm vss sky130_fd_pr__nfet_01v8 w=4.62 l=0.15 nf=11 ad=0.7308 as=0.7308 pd=8.52 ps=8.52
* tail stand-in, in triode with its gate on vcm: the sense threshold cancels out of its
* overdrive, so its drop follows mobility and temperature as the unit sources' Vdsat
* does (about 2.7 x, 0.41-0.58 V); W/L centres vcm at ss, 1.62 V, 85 C; l=2.8 for matching
XRN ncm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2.8 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
* gain stage: its Vgs at 6-16 uA holds xs; width for the slewing current into y
XNG y xs vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
* 2.7:1 output mirror, the output's finger: a wide diode keeps the pole at y above the
* loop's crossover
XPY y y vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* output: sources about 0.5 mA while the ppf charges; wide for saturation at 0.16 V
XPO vcm y vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* standing current of the output, 25 uA
XNBL vcm iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* power-down clamps
XSP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDAC vbn_dac enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD1 vbn_d1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD2 vbn_d2 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCXS xs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSY y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCM vcm enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
