* phaser_channel: one channel of the guidebeam_phaser transmitter, wiring only.
* rf_in -> ppf (polyphase, I/Q) -> vm_core (vector modulator, 7-bit code) ->
* driver (two stages, 3-bit gain) -> rf_out; bias feeds every block and powers down by en.
* The leaf cells come from signoff's netlist (or the extracted core); this file holds no device.
.subckt phaser_channel rf_inp rf_inn rf_outp rf_outn vm6 vm5 vm4 vm3 vm2 vm1 vm0
+ drv2 drv1 drv0 en iref vdd vss
Xppf  rf_inp rf_inn ip in qp qn vcm vss ppf
Xvm   ip in qp qn vmp vmn vm6 vm5 vm4 vm3 vm2 vm1 vm0 vbn_dac vdd vss vm_core
Xdrv  vmp vmn rf_outp rf_outn drv2 drv1 drv0 vbn_d1 vbn_d2 vdd vss driver
Xbias iref en vbn_dac vbn_d1 vbn_d2 vcm vdd vss bias
.ends phaser_channel
