* bias: reference distribution with power-down for one guidebeam_phaser channel.
* iref (50 uA from the bench, present in power-down) feeds an NMOS diode that stays on.
* One reference branch per block, switched by en (DR-8): a master branch pulls 100 uA
* from the PMOS diode vbp, whose mirrors source each block's reference current into a
* diode-connected copy of that block's current-source device, so each mirror-gate net
* is charged by its own branch:
*   vbn_dac  100 uA into a copy of vm_core's unit source (w=8 l=0.5 nf=2): 100 uA a unit
*   vbn_d1   100 uA into a copy of the driver's reference device (w=16 l=0.5 nf=4)
*   vbn_d2   200 uA into two copies of the stage-2 tail's reference (w=16 l=0.35 nf=4):
*            its gates are several pF, and 200 uA slews them about twice as fast
*   vcm      100 uA into a replica of the vm_core pair (its full-code current density)
*            stacked on a resistor that stands for the tail stack (about 0.47 V), so vcm
*            tracks the pair's Vgs and leaves the unit sources their Vdsat plus margin.
* en low: vbp is clamped to vdd (every PMOS off), the master branch is opened, every
* NMOS mirror gate is clamped to vss and vcm is pulled to vss, so the power-down state is
* defined (DR-7, DR-8). No device here carries RF.
.subckt bias iref en vbn_dac vbn_d1 vbn_d2 vcm vdd vss

* enable inverter (enb high in power-down); minimum CMOS, DC logic
XINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref diode: 50 uA, always on; w=4 l=1 (long for matching to the master mirror)
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* master branch: two copies of XN0 = 100 uA; separate instances, each its own draw
XN1A nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1B nm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en switch of the master branch: w=4 l=0.15, about 10 mV in triode at 100 uA
XSEN vbp en nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode, 100 uA: w=96 l=0.35 nf=8, Vdsat about 0.12 V. l=0.35 for output
* resistance; longer L raises the pfet threshold toward 1 V, which 1.62 V can't afford.
* The width is set by the vcm branch: vcm sits about 1.44 V at ss, 1.62 V, 85 C, and
* w=40 (Vdsat 0.17 V) left its mirror 27 mV of Vds - Vdsat there.
XP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* clamp: en low pulls vbp to vdd, so every PMOS mirror is off
XSP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vm_core branch: 100 uA (1:1) into a diode-connected copy of the unit source
XPDAC vbn_dac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XRDAC vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCDAC vbn_dac enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver stage-1 branch: 100 uA (1:1) into a copy of the driver's reference device
XPD1 vbn_d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XRD1 vbn_d1 vbn_d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCD1 vbn_d1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver stage-2 branch: 200 uA (two mirror copies) into two copies of the stage-2
* tail's reference device (w=16 l=0.35 nf=4: four of its 4/0.35 fingers), so the mirror
* ratio to the stage-2 tail is kept and its gate net slews twice as fast
XPD2A vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XPD2B vbn_d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XRD2A vbn_d2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRD2B vbn_d2 vbn_d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCD2 vbn_d2 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm branch: 100 uA into the pair replica (w=2.5 l=0.15: vm_core's 1.46 mA in w=36 at
* full code, scaled to 100 uA) on a res_high_po of about 5.1 kohm standing for the tail
* stack (unit Vdsat, two switches and margin: about 0.47 V), so vcm is about 1.40 V at tt.
XPCM vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XRCM vcm vcm ncm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58
XRTL ncm vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* en low pulls vcm (and the ppf's common mode behind it) to vss
XCCM vcm enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
