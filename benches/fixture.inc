Vdd vdd 0 {vdd}

* reference from its own source, never from vdd
Iref 0 iref 50u

* 100 ohm differential source, no DC
Rsp sp rf_inp 50
Rsn sn rf_inn 50

* next stage
Rload rf_outp rf_outn 100
Cload rf_outp rf_outn 200f

* logic inputs: each deck's source reaches its pin through a CMOS driver's 1 kohm
Ren en pen 1k
Rvm6 vm6 pvm6 1k
Rvm5 vm5 pvm5 1k
Rvm4 vm4 pvm4 1k
Rvm3 vm3 pvm3 1k
Rvm2 vm2 pvm2 1k
Rvm1 vm1 pvm1 1k
Rvm0 vm0 pvm0 1k
Rdrv2 drv2 pdrv2 1k
Rdrv1 drv1 pdrv1 1k
Rdrv0 drv0 pdrv0 1k

Xchan rf_inp rf_inn rf_outp rf_outn pvm6 pvm5 pvm4 pvm3 pvm2 pvm1 pvm0 pdrv2 pdrv1 pdrv0 pen
+ iref vdd 0 phaser_channel
