* two subcircuits: the same net names in each, fingers in both orientations
.subckt other tip vm6b si vss
X1 tip vm6b si vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends
.subckt vm_core tip tin si vm6 vm6b vss
X7 tip vm6b si vss sky130_fd_pr__nfet_01v8 ad=1.32
+ pd=8.33 w=8 l=0.15
X9 si vm6b tip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X11 tin vm6 si vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X12 tip vm6b si vss sky130_fd_pr__pfet_01v8 w=8 l=0.15
M3 tip vm6b si vss nshort w=1 l=1
XR1 tip si vss sky130_fd_pr__res_high_po w=0.35 l=10
C1 tip si 1f
.ends vm_core
