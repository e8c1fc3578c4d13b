* four fingers of one pair device, two of them turned round; two unit fingers on another
* drain; a wider finger on the same nets; dummies; a resistor and wiring capacitance
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=4 l=0.15
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=4 l=0.15
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.5
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=2 l=0.5
X6 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=0.15
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=4 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X9 a b vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a b 1.5e-15
Cw1 a vss 2.25e-15
.ends cell
