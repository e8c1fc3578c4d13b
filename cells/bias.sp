.subckt bias iref en vbn_dac vbn_d1 vbn_d2 vcm vdd vss

* enable inverter
XINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref diode, always on
* W/L=16 for a low Vdsat: its master copy must hold 50 uA with vbp at 0.32 V; l=2 for
* matching, as vcm moves about 8 mV for each mV of master mismatch
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* master branch, 50 uA
XN1 nm iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XSEN vbp en nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half a branch device
XP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* reference branches, 100 uA a mirror device
* l=0.8 for output resistance: about 1% over the supply range (l=0.35 gave 6%)
XPDAC vbn_dac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPD1 vbn_d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRD1 vbn_d1 vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 200 uA: the stage-2 gate net is several pF
XPD2A vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPD2B vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRD2A vbn_d2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRD2B vbn_d2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* vcm regulator: the ppf's CM network is its dominant pole, so no compensation cap
* 18 uA into the sense device: two l=0.8 copies in series, four times the area of one
* for matching (vcm moves 2-4 mV for each mV of mismatch here)
XPRA xpm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XPRB xs vbp xpm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* sense device: the vm_core pair's type and length; w=4.64 for matching (w=0.58 gave
* 42 mV sigma of Vt)
XMS xs vcm ncm vss sky130_fd_pr__nfet_01v8 w=4.64 l=0.15 nf=2 ad=0.6728 as=1.3456 pd=5.22 ps=10.44
* about 30 kohm: stands for the tail stack, 0.55 V at 18 uA
XRT ncm vss vss sky130_fd_pr__res_high_po w=0.69 l=63
* gain stage; its Vgs holds xs at 0.65-1.0 V, so the sense device stays saturated
XNG y xs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY y y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10:1 output: sources mA while the ppf charges; wide for saturation at 0.16 V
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
