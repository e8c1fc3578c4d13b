* Fixture shared by the channel decks (architecture section 2): supply, reference,
* ports and the channel itself. Each deck adds its own source, codes and enable.
Vdd vdd 0 {vdd}
* reference current from its own source into the pin, never from vdd (DR-12)
Iref 0 iref 50u
* 100 ohm differential source: EMF between sp and sn, 50 ohm in each leg, no DC
Rsp sp rf_inp 50
Rsn sn rf_inn 50
* next stage: 100 ohm in parallel with 200 fF, both between the outputs
Rload rf_outp rf_outn 100
Cload rf_outp rf_outn 200f
Xchan rf_inp rf_inn rf_outp rf_outn vm6 vm5 vm4 vm3 vm2 vm1 vm0 drv2 drv1 drv0 en iref vdd 0
+ phaser_channel
