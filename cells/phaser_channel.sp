.subckt phaser_channel rf_inp rf_inn rf_outp rf_outn vm6 vm5 vm4 vm3 vm2 vm1 vm0
+ drv2 drv1 drv0 en iref vdd vss
Xppf  rf_inp rf_inn ip in qp qn vcm vss ppf
Xvm   ip in qp qn vmp vmn vm6 vm5 vm4 vm3 vm2 vm1 vm0 vbn_dac vdd vss vm_core
Xdrv  vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss driver
Xbias iref en vbn_dac vbn_d1 vbn_d2 vcm vdd vss bias
* route: vm_core's outputs straight to the driver's inputs, about 15 um of m2 between
* vss shields at 0.5 fF/um, as vm_core's gate wires extract
Cvmp vmp vss 7.5f
* route: as vmp, its mirror image
Cvmn vmn vss 7.5f
.ends phaser_channel
