# Design notes

Each design failure met while building the channel: what failed, its cause, its fix.
Figures are from plain ngspice runs of the block benches named, at the corner named
(sky130 models as `signoff` feeds them), unless a note says otherwise.

## Bias

- **The PMOS mirrors had no headroom at 1.62 V.** A pfet_01v8 diode of w=10 l=1 at
  50 uA needed 1.39 V of Vsg at tt (threshold 1.03 V); the pfet threshold rises with L
  (0.74 V at l=0.15, 0.97 V at l=0.35, 1.0 V at l=0.8). Cause: the kit's pfet has a
  strong reverse short-channel effect. Fix: l=0.35 and a wide device (w=40 at 100 uA,
  Vsg 1.09 V, Vdsat 0.15 V), which leaves the vcm branch 0.25 V of Vds at ss, 1.62 V.
- **Two stacked diodes put vcm at 1.6 V.** A replica of the pair over a wide NMOS diode
  gave 1.57-1.71 V over the corners, far above the 1.30 V the core wants. Cause: each
  diode costs a threshold (about 0.7 V) and the upper one carries body effect. Fix: the
  pair replica over a res_high_po of about 4.4 kohm (the tail stack's 0.4 V), fed 100 uA
  by a PMOS mirror: vcm 1.30 V at tt, 1.35 V at ss, 1.24 V at ff, the replica's source
  (the tail it stands for) at 0.38-0.41 V over the corners.
- **The stage-2 tail gate net slewed in about 38 ns.** Cause: 4.9 pF of mirror gates
  charged by a 100 uA branch (0.77 V x 4.9 pF / 100 uA), against 20 ns a gate net in
  the wake budget. Fix: the vbn_d2 branch carries 200 uA into two copies of the
  reference device, keeping the mirror ratio. The bias draws about 0.58 mA at tt, over
  its 0.5 mA line but inside the 29 mW design line for the channel.

- **vcm came from about 5.9 kohm, so the vcm network settled with a 31-38 ns time
  constant** and held the DAC tail nodes in triode until about 100 ns after en. Cause:
  the replica branch (pair copy on a 5.1 kohm resistor at 100 uA) was the generator. A
  scaled replica needs 300 uA or more against the 0.5 mA bias line, an NMOS follower
  needs its gate above vdd, and a PMOS flipped follower breaks at 1.98 V. Fix: a
  regulator. A sense copy of the pair on a resistor standing for the tail stack is fed
  18 uA from the reference mirrors, and a gain stage drives a 10:1 PMOS output with
  25 uA standing current; the loop forces the sense current to the reference, so vcm
  keeps the replica's tracking. Generator 392-602 ohm, network time constant
  6.3-11.2 ns, vcm settled 22-37 ns after en at every corner and both supplies.
- **A 128 fF compensation cap on the regulator's sense node made vcm overshoot** to
  1.522 V against 1.367 V and settle in 87.9 ns. Cause: the sense node wound up far
  above its operating point, and only the 25 uA standing current pulls vcm down.
  Fix: no cap; the ppf's common-mode network is the dominant pole (phase margin
  64-90 deg, gain margin 28.6-36.3 dB over the 12 conditions, bench `bias_loop`).
- **The regulator's output device had 22 mV of margin at ss, 1.62 V, 85 C** at w=10.
  Fix: w=40 with a w=4 diode for the 10:1 ratio (66.8 mV).
- **The first sense device (w=0.58) put 47 mV of sigma on vcm** (39 mV on the tail
  node, 20 seeds). Cause: 42 mV sigma of Vt in a 0.58 x 0.15 nfet, and mirror mismatch
  reaches vcm amplified through I*R (about 4 mV/mV at the feed, 6-9 mV/mV at the
  master). Fix: sense device w=4.64, its feed as two l=0.8 devices in series, master
  NMOS at l=2: 14.6 mV on vcm, 11.8 mV on the tail (the replica gave 13.2 and 9.6).
- **vcm came out 77 mV high with the replica's I*R.** Cause: the sense device's drain
  is no longer on its gate; at 0.4 V of Vds the short-channel device needs more Vgs.
  Fix: the resistor retuned (about 30 kohm at 18 uA).
- **Every reference rose about 9 % from 1.62 to 1.98 V** (vbn_dac 92.96 to 102.10 uA at
  tt) and tt drew 33.7 mW at 1.98 V. Cause: the output conductance of the l=0.35 PMOS
  mirrors. Fix: mirrors at l=0.8 and a 50 uA master from a W/L=16, l=2 iref diode, which
  holds its current with vbp down to 0.32 V: -2.6/+2.1 % over the supply range at every
  corner. Power at 1.98 V is still 32.5 mW (reported, not binding): power goes with vdd,
  and the channel's own current sources add about 2 % on top of the references.
- **The wake post refused its own data** ("vcm.dat ends before 1000 ns"): the last
  sample lies at 999.99999997 ns. Fix: the guard is 999 ns.

- **The vcm reference followed the resistor corner, not the transistors** (the crossed
  corners and the mismatch seeds below). Fix: the tail stand-in is an nfet in triode
  with its gate on vcm (XRN, w=0.66 l=2.8), in place of the 30 kohm res_high_po. The
  sense device's threshold cancels out of its overdrive, so its drop follows mobility and
  temperature as the unit sources' Vdsat does: ncm is 2.5-2.8 times the units' Vdsat over
  tt, ss, ff, sf and fs at -20 and 85 C, and vcm sits about 64 mV lower at tt, centred
  in its window at ss, 1.62 V, 85 C. The l=2.8 keeps its Vt sigma near 4 mV; vcm's
  sigma over 12 seeds is about 10 mV (13.5 mV before). Headroom at the crossed corners
  (`signoff sim signoff/crossed.toml headroom`, schematic bias, extracted core): the
  sense device 65.1 mV (was -59 mV) with fast transistors and high-R passives at 85 C,
  1.98 V and 62.4 mV (was 22 mV) at sf there; the unit sources 89.9 mV (was 8.5 mV) with
  slow transistors and low-R passives at 85 C, 1.62 V. On 12 seeds at ss, 1.62 V, 85 C
  the least margin is 60.6 mV, set by the driver's tail devices; the output device keeps
  91.6 mV or more (35.5 mV on the worst seed before). The cost: headroom at tt falls
  from 170.9 to 125.5 mV, and the cold corners lose about 10 mV, since the stand-in's
  temperature slope is steeper than the window's.
- **Open for the drawn bias:** the sense device is 11 fingers of 0.42 um, which count one
  device each against the bias's budget of 40 extracted MOSFETs; the bias's other mirrors
  are several fingers each too, so the drawn bias needs fewer fingers or merged fingers.
- **The vcm-gated stand-in alone cut the loop's phase margin to 25-38 deg at 1.98 V, and
  the sense device left saturation at ff and sf, 85 C, 1.98 V (-4.5 and -8.0 mV).**
  Cause: the triode device is a sink controlled by vcm (gm 40 uS and gds 18 uS against
  the resistor's 33 uS) and raises the sense stage's output resistance: 45.5 against
  32.4 dB of loop gain, crossover 221 against 122 MHz (tt, -20 C, 1.98 V); its gate
  loads vcm. Separately, xs is the gain stage's Vgs, which falls at 1.98 V as the output
  device's channel-length modulation cuts the gain-stage current to about a third. Fix:
  the 0.66/2.8 stand-in, the sense device in 0.42 um fingers (the narrow-channel
  threshold raises its Vgs by about 40 mV at the same Vdsat, which lowers ncm), an 11 uA
  feed (was 18 uA), and a 2.7:1 output mirror (was 10:1) with a wider gain stage (1.68/
  0.5): phase margin 54.3 deg and sense margin 62.4 mV at worst over the locked and
  crossed conditions.
- **Rejected while the loop was reworked** (scratch decks, schematic bias): the gain stage
  at l=1 to lift xs by 37 mV settled vcm in 47.2 ns at ss, 1.62 V, 85 C, because the
  charging current into the ppf is the mirror ratio times the gain stage's largest
  current; 40 fF on xs put its pole under the ppf network's zero near 26 MHz (phase
  margin 40-61 deg); 40 kohm of degeneration on the gain stage gave 45-84 deg but settled
  vcm in 127 ns; the output device at w=20 lost 24 mV at ss, 1.62 V, 85 C, since its
  Vdsat in weak inversion rises with current density; a second diode on y at 25 uA of
  standing current took the bias to 503.7 uA at 1.98 V. With the regulator as built,
  vcm settles in 14.1-36.2 ns over the locked and crossed conditions (wake bench), the
  bias draws 489-497 uA over 1.62-1.98 V at tt, and the reference branches keep
  -2.3/+1.9 % over the supply range.

## vm_core

- **vm_core compressed at -3.5 dBm (output-referred) at code 15** with its output CM at
  vdd - 0.29 V (196 ohm a side, pairs w=48), against the -1 dBm block budget. Cause: a
  resistive load limits the differential swing to about twice its DC drop, and the
  45-degree codes reach only 1/sqrt(2) of an axis code's limit. Fix: a 0.395 V drop
  (270 ohm a side) and pairs at gm/Id 8.0 (w=36): -0.84 dBm at code 15 in the block
  bench. The driver's input common mode is then vdd - 0.40 V, not the 1.55 V its first
  cut assumed (see the driver's dump-pair note).
- **The unit sources had 70 mV of margin at tt** in the first cut. Cause: sign switches
  of 36 um and code switches of 1.2 um a unit dropped 85 + 78 mV at full current. Fix:
  switch widths doubled (52 and 45 mV) and vcm raised to 1.40 V.

- **The drawn core's first DRC run failed** (KLayout: 5 min-width, 32 min-spacing and 9
  min-area errors on metal 1). Causes: a gate strap 0.13 um from a via landing, unused
  generator gate pads of 0.067 um2 (minimum 0.083), notches beside contact landings, a
  mirrored dummy whose shorting bar missed strips, and a supply spine that met its stub
  only at a corner. Fix: each shape moved or widened in layout/vm_core.tcl.
- **The first drawn core coupled its inputs unevenly.** ip ran beside vmn and coupled
  5.5 fF to it but 2.7 fF to vmp; the gate wires differed in length (ip 20.3 fF, qn
  15.5 fF). Fix: vss shields between the gate and output wires, and equal gate wire
  lengths: each gate-to-output coupling is now 2.62-2.68 fF and each gate wire 20-22 fF.
- **The extracted outputs carry about 52 fF each, against the 10 fF wire load assumed.**
  It costs about 0.8 dB of block gain at 2.44 GHz (6.73 dB extracted against 7.52 dB on
  the schematic at tt) and adds about 10 degrees of lag that every code shares. Cause:
  about 25 fF is the coupling of the kit devices' full-length source and drain strips to
  the tail nodes, and 10.6 fF is gate to drain. Kept as drawn: shorter strip metal would
  add wire resistance that the capacitance-only extraction does not simulate.

- **A code change stopped the DAC current.** The strobe bench (`signoff sim
  signoff/phaser.toml strobe`, extracted core) at ss, 1.62 V, 85 C, a = 16, drv 7, with
  vm6 and vm5 falling, dropped the DAC total to 5.0 % of its settled value, and the
  carrier settled 2.05 ns after the code edge (1.23 ns at tt); a = 16 -> 15 kept 36 %
  and 15 -> 16 kept 48-51 %. Cause: each switch pair took its true gate from the pin and
  its complement from a minimum inverter, so the pair broke before it made. Fix: a local
  driver for every pair (below). After it the bench reads 0.980-0.988 of the settled
  current and 1.23-1.64 ns at the 12 conditions.
- **A chain of two skewed inverters could not make before break at ss.** Pin, inverter
  to the complement, inverter to the true gate, both fast-rising and slow-falling (6 um
  pfet, 0.6 um nfet): the DAC current fell to 8 % on a rising sign at ss, 1.62 V, 85 C
  (scratch block deck, schematic). Cause: in a chain the true gate waits for its
  complement to fall, and the second pfet turns on only below about vdd - |Vtp|, 1.0 V,
  while at ss and 1.62 V a switch stops carrying its current below a gate of 1.1-1.2 V.
  Fix: the complement is pulled up straight from the pin (4 um pfet) and falls only
  through a 9.5 kohm res_high_po into the first stage's output; the true gate is one
  inverter after that node, so it rises about 0.3 ns after the pin while the complement
  is still above 1.2 V, and falls only after the complement is up.
- **A short driver resistor let the small bits break first.** With l=8.3 and bits 0-2 at
  minimum size, the DAC current fell to 57.5 % at ss, 1.62 V, -20 C on a = 16 -> 15, and
  b0-b2 fell to 0.09 V (scratch block deck, schematic). Cause: the small bits'
  complement time constant, about 100 ps, was shorter than their true gate's rise
  through a 0.84 um pfet. Fix: every slice alike (4, 6, 1 and 0.6 um) with l=10; the
  worst of 12 conditions was 96.9 % at l=10, 90.6 % at l=6, 55 % at l=3.
- **The first driver rows failed DRC** (KLayout: 2 difftap.3, 14 licon.2, 1 li.3; Magic
  16 li.3, 37 diff/tap.3) where their guard rings abutted. Fix: rows 0.4 um apart, each
  with its own ring, and one n-well over both pfet rows, which also cleared nwell.2a and
  hvi.5 between two wells 0.04 um apart.
- **The drivers cost area.** They sit in a column right of the sign switches, so the core
  grew from 4312 to 5617 um2; the old inverter site (about 12 x 14 um) is now empty.
  The extracted core holds 179 MOSFETs (165 before: 14 inverter devices out, 28 driver
  devices in, and XRDAC in a former dummy site of the unit array's centre row), against
  the 180 of the device budget. The vdd strip near the pin is 1.4 um of met1 (2.2 mA/um
  with the drivers' mean current, about 28 uA at a 50 MHz strobe with every bit
  toggling; about 4 mV over its first 16 um, a hand estimate).

## Driver

- **Stage 2 compresses at about -4.5 dBm, short of the -1 dBm block budget.** Cause:
  -1 dBm into 100 ohm needs 0.40 V peak differential; with R2 = 150 ohm in parallel with
  50 ohm a side, the pair must swing about 10.7 mA peak, more than its 8.2 mA tail can.
  A tail bypass capacitor did not help (the short-channel pair is nearly linear in Vgs;
  10 pF moved it by -0.1 dB and took 19 mV of the pair's margin). Partial fix: tail 360
  units (8.5 mA) with R2 at 142 ohm: -3.4 to -4.9 dBm over the corners. Still open
  against the block budget; the channel row is met (see the README).
- **Stage 1 compresses at about -4.5 dBm at drv 0; the channel missed op1db at ff,
  85 C (-8.07 dBm).** Cause: stage 1's ceiling is about its tail current x R1, and drv 0
  ran 71 of 147 array units (range 3.5-3.7 dB). Fix: a 5 pF MIM from the tail to vss
  (-5.7 to -4.5 dBm), then base 90 of 176 units (range about 3.2 dB): stage 1 at drv 0
  -2.3 to -4.2 dBm, channel -5.7 to -6.9 dBm.
- **The array legs in the dump position were nearly in triode** (6 mV) at drv 0, ss,
  1.62 V, 85 C. Cause: the input common mode is vdd - 0.40 V, not 1.55 V. Fix: dump pair
  widened from 16 to 32 um (about 80 mV). With the smaller array of the second pass the
  pair carries at most 42 units and is 20 um, at the stage-1 pair's current density.
- **A wider stage-2 pair failed headroom.** W=110 raised the gain but left XM2A/B 31 mV
  at full swing (ss, 1.98 V, 85 C), where stage 1 drives one M2 gate to about
  vdd - 0.12 V. Kept at W=90 then; 80 um in the second pass (below).
- **The stage-2 tail had 42 mV of margin with no signal** at ss, 1.62 V, 85 C once the
  headroom bench took the quiet state too (with the tone on, the tail node rises and the
  margin read 82 mV). Cause: the tail node is the stage-1 output CM less Vgs2, lowest
  there. Fix: XMT2 and its references in bias at l=0.35 (lower Vdsat): 64 mV; wider
  fingers at l=0.5 instead cost the pair 10 mV at 1.98 V and were dropped.
- **Binary legs gave steps over 0.6 dB.** Cause: the gain goes about as I^0.5-0.6, so
  binary legs make equal current steps and the first steps large; weights alone cap the
  range near 3.1-3.3 dB. Fix: two AND legs (series switches) beside three single
  legs: 3.54 dB in steps of at most 0.55 dB, monotonic. The second pass dropped the
  large range, and with it the AND legs (below).
- **Stage-1 input capacitance changed 11.6 fF a side across codes** without
  neutralisation, against 8 fF. Cause: the Miller capacitance of Cgd follows the
  gain. Fix: cross-coupled 12.5 fF MIM capacitors: 1.5 fF of change.
- **The pair thresholds are about 0.8 V.** Cause: body effect (bodies at vss, sources
  at 0.5-0.6 V). It helps the DC-coupled interstage but takes tail headroom: the
  stage-2 tail keeps 77 mV at ss, 1.62 V, 85 C.
- **A 3.2 dB driver range was mostly unused, and its bottom code set op1db.** The tables
  picked only drv 6-7 at tt and drv 5-7 at ff, because the vm_core span of the selected
  states is about 0.5 dB, while drv 0 ran stage 1 at half its current: op1db read
  -8.07 dBm at ff, 1.62 V, 85 C (stage 1 alone -5.6 dBm, stage 2 -5.0 dBm). Cause: the
  range was sized for strong states levelling at drv 2-4, which this vm_core does not
  need. Fix: base 122 units with plain binary legs of 6, 12 and 24 units, so drv 0 keeps
  74 % of the drv-7 current; the two AND legs and their series switches went. Range
  1.33-1.52 dB, steps 0.18-0.24 dB, monotonic; op1db -6.72 dBm worst over the 12
  conditions (schematic core). The base of 134 units first estimated would have put
  stage 1 at about 4.2 mA, over its 4 mA line.
- **The smaller array took stage-2 headroom at full swing.** With the stage-2 pair still
  at 90 um, XM2A kept 48.6 mV at ss, 1.98 V, 85 C, drv 7. Cause: the stage-1 loads carry
  164 units instead of 176, so on the nearly-off side the stage-2 gate peaks at 1.868 V
  instead of 1.848 V. R1 at 215 ohm gave 52.0 mV; the pair at 80 um with R1 kept at
  200 ohm gave 71.4 mV for 0.35 dB of op1db at ff, 1.62 V, 85 C (-6.72 against
  -6.37 dBm). Fix: the 80 um pair.
- **Stage-2 compression follows the supply even with fixed references.** With the block
  bench's 100 uA references stage 2 compresses at -4.75 dBm at 1.62 V and -4.0 dBm at
  1.98 V (tt). Cause: the l=0.35 tail loses current to channel-length modulation (8.03
  against 8.69 mA; its Vds is 0.27 V at 1.62 V and 0.56 V at 1.98 V). Open: it is the
  largest term of op1db at 1.62 V, and stage 2 stays short of its -1 dBm block line.

- **The stage-2 pair kept 43.7 mV at full swing with fast transistors and high-R
  passives** (ff_highrc, -20 C, 1.98 V, drv 7; 49.3 mV before the vcm rework). Cause: the
  margin at the peak is about Vd,min - Vg,max + Vth; the lower vcm raised the core's
  gain and with it the swing, and high-R loads drop and swing more. Fix: the stage-2
  loads at 137 ohm (l=1.14) instead of 142 ohm, which lifts the drain by about
  4.2 mA x 5 ohm and moves neither the gate nor the tail: 60.5 mV (about 3.7 mV an ohm)
  for 0.07 dB of op1db at ff, 1.62 V, 85 C (-6.931 against -6.865 dBm) and 0.04 dB of
  s21 at tt (`signoff sim signoff/crossed.toml headroom --corner ff_highrc --at vdd=1.98
  --at temp=-20`, schematic driver, extracted core). Rejected: a larger R1, which lowers
  the stage-1 common mode about 29 mV for 15 ohm that the stage-2 tail's 64-77 mV at ss,
  1.62 V, 85 C cannot give up, and a narrower pair, about 0.35 dB of op1db.

- **The driver drawn finger by finger would extract to about 660 MOSFETs** against its
  budget of 120: the array in 4 um units was 164 fingers and its base 122, the stage-2
  tail 360 fingers of 4 um, the pairs 14 and 16 fingers. Cause: Magic extracts every
  finger as its own device, and a mirror's copies must keep their reference's finger
  width, since the kit's nfet models are binned by finger width. Fix: every mirror in one
  wide finger width with its reference beside it in the driver (P-1). The stage-1 array is
  24/0.5 fingers at 150 uA (base 20, legs 1, 2 and 4, XRD1 one finger), the stage-2 tail
  30 fingers of 48/0.35 with XRD2 one finger at 300 uA, and the bias feeds 150 and
  300 uA (was 100 and 200 uA into 4 um references). The count is 119 as drawn.
- **Wide-finger pairs lost about 1 dB of driver gain.** With the pairs in 7 um (stage 1,
  8 fingers) and 8 um (stage 2, 10 fingers) fingers the block gain at drv 7 fell from
  6.80 to 5.88 dB at tt (`signoff sim signoff/phaser.toml blk_driver --corner tt`),
  stage 2 alone from -0.34 to -0.75 dB, and op1db at ff, 1.62 V, 85 C from -6.93 to
  -7.08 dBm. Cause: the fingers left the 3-5 um and 5-7 um bins for the wide bin, where
  gm at 2 mA is 4-6 % lower (16.5 mS against 17.2-17.6 mS for 56 um at l=0.15, a DC
  sweep at tt). Fix: stage 2 at 87.6 um in twelve 7.3 um fingers (about 65 ohm of gate),
  stage 1 at 58 um in eight 7.25 um fingers (about 100 ohm): block gain 6.24 dB at drv 7,
  op1db -6.95 dBm there, and the stage-2 pair keeps 64.3 mV at full swing with fast
  transistors and high-R passives at -20 C, 1.98 V (60.5 mV before). Fingers at exactly
  7 um were avoided, since 7 um is a bin edge.
- **The largest driver step is 0.253 dB** at ff, -20 C, 1.62 V (drvphase on the
  channel, drawn driver), against the 0.25 dB budget; it was 0.244 dB with 122/6 of the
  old units. Cause: the base is 20 legs-a now against 20.3 before, so each step is about
  1.6 % larger, and fast transistors at low supply give the widest range (1.60 dB).
  Left as it is: one more base finger would break the array's symmetry about leg a, and
  the gain error after trim is 0.114 dB at worst against 0.8 dB.
- **The larger reference copies slowed vcm** to 39.2 ns at ss, 1.62 V, 85 C (36.1 ns
  before; `signoff sim signoff/phaser.toml wake`), against 40 ns. Cause: XPD1 and
  XPD2A/B grew by 100 um of l=0.8 gate on vbp, which the 50 uA master slews at wake-up.
  Fix: the master at 100 uA (XN1 64/2, XP0 four 10 um fingers, 25 uA a finger as every
  copy): 31.6 ns, t_wake 28.4 ns there, for 50 uA more. The bias draws 0.69 mA
  (0.50 mA before) and active power at tt, 85 C is 28.5 mW (28.2 mW); at 1.98 V it reads
  32.7 mW (32.3 mW), over the 32 mW that the budget sets there (reported, not a row).

## Driver layout

`layout/driver.tcl` (Magic, the kit's generators). Run: `signoff run signoff/driver.toml`
(SIGNOFF PASS: DRC 0 in both decks, LVS match, `drv_range` 1.40-1.57 dB and
`drv_spread` 0.48-0.76 deg over tt, ss and ff) and `signoff extract signoff/driver.toml
driver`. The cell is 96 x 72 um (6912 um2) and extracts to 119 MOSFETs: 115 of the
schematic and the four end dummies of the two pairs. Its wiring adds, from
`build/extracted/driver.spice` (each net's coupling to all others): vmp 13.7 fF, vmn
14.6 fF, s1p 44.7 fF, s1n 46.2 fF, rf_outp 29.9 fF, rf_outn 28.3 fF. The block bench at
drv 0 reads 4.51 dB at tt on the layout against 5.02 dB on the schematic with its 10 fF
wire loads (3.87 against 4.54 dB at ss, 7.15 against 7.52 dB at ff). Of the wiring,
12.9 fF of each s1 net couples to tl and 17 fF of each output to t2, most of it the
kit's full-length strips beside the pairs' source strips, as in vm_core. On the channel
(`signoff run signoff/phaser.toml`, merged fingers, the vm_core-to-driver routes as
7.5 fF each) the drawn driver costs 0.24 dB of op1db at its worst condition (-7.22
against -6.98 dBm at ff, 1.62 V, 85 C, against the schematic with its 10 fF wire
loads), 0.52 dB of the worst levelled gain (+4.28 against +4.80 dB) and 0.06 deg of
driver phase spread (0.67 against 0.61 deg); the trimmed errors move by under 0.01 deg
and 0.003 dB, and headroom, power, wake and the code changes not at all at their printed
digits.

Trunks, at the sheet and via resistances of Magic's sky130A.tech (nominal: m1 and m2
0.125 ohm/sq, m3 and m4 0.047 ohm/sq; mcon 9.3, via 4.5, via2 and via3 3.41 ohm a cut).
Drops are from the current's entry to its far end; a rail's drop is integrated over the
loads along it (a hand model of each path, not an extraction).

| Net | Trunk | Layer | Width (um) | Length (um) | Current (mA) | Drop (mV) |
|---|---|---|---|---|---|---|
| vdd | rail, pin (x 94) to the stage-2 loads | m1, m2, m3 | 4.0 each | 20-31 | 12.4 falling to 4.0 | 2.3 |
| vdd | rail, on to the far end of R1A | m1, m2, m3 | 4.0 each | 85 from the pin | 4.0 | 3.6 from the pin |
| vdd | load heads up to the rail (R1, R2) | m1 | 5.69 | 1.1, 1.6 | 2.0, 4.2 | 0.05, 0.15 |
| vss | rail, pin to the stage-2 tail's straps | m1, m2 over the bypass m3 sheet | 3.6, sheet 33 | 3-48 | 12.9 | 0.6 (7.6 on m1 and m2 alone) |
| vss | rail, pin to the west end of the array | as above | 3.6, sheet 33 | 77 | 4.2 | 0.7 (8.9) |
| vss | array source strips down to the rail | m1 | 0.23 | 1.7 | 0.3 a strip | 0.28 (0.14 at an end strip) |
| vss | rail between XRD1's source and its farthest copy | m1, m2, m3 | 3.6, sheet 33 | 23 | rising to 4.2 | 0.06 (0.85) |
| vss | stage-2 tail straps, eight, rail to the top strips | m2 | 1.0 | 22 | 1.09 each | XRD2's source 1.33, its copies 0.25-1.75 (mean 1.26) |
| tl | stage-1 source bar down to the bypass | m3 | 1.2 | 13.5 | 4.05 | 2.1 |
| tl | bypass level down to the array's tl bar | m2 | 1.6 | 9.4 | 4.05 | 3.0 |
| t2 | stage-2 source bar down to the bypass | m3 | 2.0, then 4.0 | 3.7 + 9.8 | 8.4 | 1.7 |
| t2 | bypass level down to the collector | m2 | 3.2 | 2.9 | 8.4 | 1.0 |
| t2 | collector to the farthest strap | m2 | 6.0 | 22 | 4.2 falling to 1.05 | 1.0 |
| t2 | tail straps, eight | m2 | 1.0 | 22 | 1.05 each | 1.4 |
| s1n, s1p | load head down to the pair's drain bar | m3 | 0.8 | 11-16 | 2.0 | 1.6 |
| rf_outn, rf_outp | load head down to the pair's drain bar | m3 | 1.6 | 12-16 | 4.2 | 2.0 |
| td | dump pair's strip to the switches' td bar | m2 | 0.5 | 10.8 | up to 1.05 | 2.8 |
| vbn_d1 | pin to XRD1 | m1 | 0.3 | 25.5 | 0.15 | 1.6, in series with the bias's source |
| vbn_d2 | pin to XRD2 | m2 | 0.3 | 39 | 0.3 | 4.9, in series with the bias's source |

So XRD1's source is within 0.06 mV of every copy's (the strips alike), XRD2's within
1.1 mV (0.07 mV above the copies' mean), and every load within 3.6 mV (vdd) and 0.7 mV
(vss) of its pin. The densest paths are the stage-2 source bar (m2 1.6 um at 4.2 mA a
side, 2.6 mA/um), the t2 m2 at the bypass (2.6 mA/um) and the tl m2 (2.5 mA/um). Cuts:
t2 27 via2 at the bypass and 20 at the source bar, tl 12 and 12, each stage-2 load head
20 via1 and 16 via2, each stage-1 head 10 and 8, each stage-2 pair strip 3 (drain) or
4 (source) via1 at 0.7 mA; the generators' mcon rows carry every strip.

- **The bypass units failed capm.11 and capm.2b_a** (Magic: 580-592 markers; KLayout:
  two). Cause: another unit's m3 plate, the rail's m3 between units and the tl and t2
  landings lay within 1.34 um of a capacitor area, and Magic accepts m3 that close only
  where it surrounds the area. Fix: the three bottom plates and the rail are one m3 sheet
  under the bypass, the outer units mirrored so that their strip sides face away from
  the close junction, and every other m3 at least 1.2 um above the sheet.
- **A via2 from a bottom plate down to the switches' ring failed capm.8.** Cause: no
  via2 may lie under a capacitor area, and the sheet covers the bottom band. Fix: that
  ring reaches vss through li to the array's ring, whose source strips are on the rail.
- **The units landed 0.73 um off** and left m3 slivers (met3.1). Cause: the kit places a
  MIM unit by its capacitor area, while its m3 plate reaches 1.66 um past it on the strip
  side and 0.2 um elsewhere. Fix: positions are of the capacitor areas.
- **s1n and s1p extracted as one net.** Cause: their m4 runs, 0.8 um wide, were 0.8 um
  apart centre to centre. Fix: 2.4 um apart, which also cut their coupling.
- **Stage 2's gates extracted open.** Cause: via3 areas 0.2 um wide, under the 0.32 um
  that one cut needs, so Magic wrote no cut. Fix: 0.36 um areas.
- **DRC on the first full cut:** a neutralisation tap's via2 0.02 um from a gate jumper's
  via (m2.2); the vbn_d2 wire and its via 0.25 um from the 3.6 um rail (m1.3b, m2.3b, 0.28
  um beside wide metal); the inverters' unused pfet pads (0.067 um2, m1.6); a notch where
  vbn_d2 met the tail's gate strap (m1.2). Fix: each shape moved or widened.
- **The first cut broke the current limits in four places**, found by the trunk check,
  not by a tool: the dump pair's td strip (0.23 um of m1) carried the whole dump current
  (1.05 mA) to one end, 4.6 mA/um; tl left the bypass level through 4 via2 (1.9 mA for
  4.05 mA) and ran down on 1.2 um of m2 (3.4 mA/um); t2 left it through 8 via2 (3.8 mA
  for 8.4 mA). Fix: td leaves the middle of its strip, tl has 12 via2 and 1.6 um of m2,
  t2 27 via2.
- **The reference current ran along the stage-2 tail's gate strap.** vbn_d2 first landed
  at the strap's foot, so XRD2's 0.3 mA flowed through 11 um of the 0.23 um strap to the
  reference, 1.8 mV that raised the lower half's gates above XRD2's. Fix: vbn_d2 lands
  beside XRD2; no current flows along the strap.
- **The far tail fingers' drains sat 12 mV below the stage-2 pair's source** with stage 2
  over the west end of its tail (3.2 um collector), taken from the tail's 64-77 mV of
  headroom at ss, 1.62 V, 85 C where no simulation sees it. Fix: stage 2 over the middle
  of the tail, a 6 um collector and a 4 um m3 down to it: about 5 mV. The s1 runs grew
  from 27 to 45 um for it.
- **The gate rings coupled the two gate nets of each pair** (vmp to vmn 4.9 fF, s1n to
  s1p 10.3 fF with the s1 runs 1.2 um apart). Cause: each pair's A and B gate rings ran
  0.6 um apart around it. Fix: rings 1.2 um apart and the s1 runs 2.4 um apart: 3.3 and
  7.7 fF, 0.1 dB of gain at drv 0.
- **Open:** the upper band's middle (about 30 x 19 um) is empty, set by the bypass
  units' width below; moving the dump pair and the common-mode resistors there would
  take about 5 um off the height.

## Trim

- **After a failed `ac`, a device query answered 0 with no error.** Cause: `@m...[id]`
  does not depend on a plot. Fix: read-backs come from the analysis's own operating
  point (`.options keepopinfo`, plot op1) after `destroy all`, so a failed analysis shows
  as a missing vector and stops the run.
- **`string is double -strict` accepts NaN, Inf and 0x1f, and `expr` reads 027 as
  octal.** Cause: Tcl's number parsing, which reaches the measurements as well as the table. Fix:
  read-back numbers must match a plain decimal or e-notation pattern, then pass `scan %g`
  and a finite check.
- **The DAC read-backs and the headroom probes named devices that extraction
  renumbers.** The first extracted run stopped at step 2a with a DAC total of
  -2.5e-26 A. Cause: the probes were rebuilt from the sign switches' nets, but a drawn
  finger may have its drain on either net, and ngspice gives `id` as the channel current
  whichever end the netlist calls the drain, so signed sums of the fingers cancelled.
  Fix: the fingers' currents are added as they are (`abs` of each), and the headroom
  bench takes each finger's vds along its own drain.
- **The first extracted channel ran the whole check in over an hour.** One trim run took
  about 200 s standalone against 50 s on the schematic, and 500-900 s with the bias
  regulator in place. Causes: the drawn core extracted to 292 MOSFETs (every finger its
  own device, 76 of them dummies) against 67 in the schematic, which made each Newton
  iteration of the channel about 4.5 times dearer; and from zero, Newton fails on the
  vcm regulator's loop, so every operating point went to gmin stepping (about 270
  iterations). Fixes: units drawn as one 8 um finger, one-finger dummies, code switches
  in 1-4 wider fingers and sign switches in four 16 um fingers, 165 MOSFETs at the same
  area and the same gain span; and the trim sets nodesets on the nets that no code moves
  from a first operating point (about 30 iterations a point). One trim run at tt now
  takes about 2.4 min.
- **Code switches in wider fingers no longer drop exactly the same voltage** (41.9 mV
  for bits 4 and 3, 42.9 mV for bits 2 and 1, 44.8 mV for bit 0, against 45.0 mV each
  before; schematic, tt, code 31). Cause: the kit's nfet models are binned by finger
  width. The 3 mV spread moves a unit's current by about 0.08 % (0.025 % per mV of Vds),
  far below the unit mismatch, so the widths were left as they are.
- **The drawn code switches failed licon.2 where two of different heights share a guard
  ring side** (24 errors in both decks): the rings' contact pitches do not line up. Fix:
  the shorter device leaves out the contacts on its shared side.
- **The whole check ran 43 min after the lighter core** (spec 24 min, faults 19 min):
  the wake transient took 3.8 min a run (1 us at a forced 10.2 ps step, 40 points a
  carrier cycle) and the planted slow bias pole reruns it at all 12 conditions two at a
  time; p1db took 2.6 min. Fix: the solver may step up to 41 ps in wake and 20.5 ps in
  p1db, while both still write their waveforms on the 40-point grid. Checked against the
  10.2 ps step: t_wake equal at tt 1.8 V 27 C (28.77 ns) and ff 1.98 V 85 C (26.31 ns),
  one carrier cycle longer at ss 1.62 V 85 C (34.51 against 34.10 ns); the settled gain
  moves up to 0.5 dB, which the relative window does not see; the planted slow pole
  still leaves no wake figure. op1db reads 0.06 dB lower at three conditions (ff 1.62 V
  85 C -6.893 against -6.833 dBm). Wake runs in 1.3 min.
- **The landed check took 30.5 min on a clean clone, over its 30 min aim, with the model
  and the controller still to come.** The wake transient ran 1 us although every
  condition wakes in under 40 ns, and the planted slow bias pole reruns it at all 12
  conditions. Fix: the run ends at 500 ns; the settled carrier is the mean of 400-500 ns
  and must agree with 300-400 ns (0.05 dB, 0.3 deg). Checked with `signoff sim
  signoff/phaser.toml wake`: tt 1.8 V 27 C 28.77 ns as before; ss 1.62 V 85 C 34.10 ns
  (34.51 ns with the 1 us run); the planted slow pole still leaves no figure at the 8
  conditions of tt and ff that were run.
- **The model's polyphase figures depend on the code.** Loaded by vm_core at tt, the
  ppf's quadrature error runs from -1.6 deg (a = 0) to +2.4 deg (a = 31) and its
  imbalance from -0.49 to +0.56 dB. Cause: the gates of a pair that carries no current
  load about 54 fF against about 70 fF. Fix: the model keeps the ppf's I and Q gains for
  every split a, and its ppf rows are taken at the balanced split (a = 15 and 16), where
  both sides carry current.
- **The planted wrong-pole capacitor barely moves the transistors' trim** (0.80 deg with
  it, 0.85 deg without): the trim picks around it. Only the model's ppf quadrature
  figure (4.54 deg against its 3 deg line) catches it.
- **A printed value in the model bench came back split by a message** ("gi0 =
  -3.877411Note: ..."). Cause: ngspice's stderr and stdout shared one pipe. Fix: stderr
  goes to a file, which is searched for errors too, since ngspice exits 0 after an
  error in a control block.
- **Icarus 13 gaps met in the model's parameter reader:** no `string.getc()` (strings
  are indexed), a `case` on strings fails at run time, and `$sscanf %d` takes `x` and
  `031`, so every field is checked character by character.
- **At crossed corners three devices fall under the 50 mV headroom line** (`make
  crossed`: each block's shortest bench at ss and ff transistors with the opposite
  resistor and capacitor corner, and at sf and fs, each at 1.62/1.98 V and -20/85 C;
  record in `doc/records/crossed.md`). The vcm regulator's sense device leaves
  saturation with fast transistors and high-R resistors at 85 C, 1.98 V (-59 mV) and at
  sf, 85 C, 1.98 V (22 mV); the DAC unit sources keep 8.5 mV with slow transistors and
  low-R resistors at 85 C, 1.62 V; the stage-2 pair keeps 49.3 mV with fast transistors
  and high-R resistors at -20 C, 1.98 V. Every other row run there holds (vcm loop phase
  margin 59.9 deg or more, driver phase spread 0.56 deg or less, polyphase quadrature
  within 2.7 deg, vm_core quadrature). Cause: the regulator's tail-stack stand-in is a
  res_high_po resistor, so the tail voltage follows the resistor corner (about 13 %)
  while the window it must sit in at 1.62 V follows the transistors. At ss, 85 C,
  1.62 V that window is about 130 mV wide between the output device's saturation above
  and the unit sources below, and the resistor spread alone moves the tail by about
  160 mV. The sense device's drain is held by the gain stage's Vgs, which falls at fast,
  hot corners while the resistor raises its source. Attempts, each run with the headroom
  bench at the crossed and locked corners and the wake bench at ss, 85 C, 1.62 V:
  1. Gain stage at l=2 (tail resistor 63 to 65.5 um to keep vcm): the sense device
     keeps 64.8 mV, but the gain stage's largest current falls four times and vcm
     settles in 114 ns instead of 37 ns (wake 71.8 ns).
  2. Gain stage at l=0.5 with its diode load four times wider (2.5:1 output mirror):
     the same margin, and vcm settles in 137 ns, since the output mirror's ratio sets
     the charging current.
  3. Standing current of the output 100 uA, then 50 uA (the gain stage runs at a tenth
     of it): the sense device is fixed at 100 uA, but the output device then keeps
     11.6 mV (100 uA) or 26.8 mV (50 uA) at the locked ss corner, 85 C, 1.62 V, against
     66.8 mV.
  The bias stayed as it was then, and the three cases were listed in `signoff/pending`.
  The transistor tail stand-in of the Bias section closed the first two; the crossed
  corners are now rows of `signoff/crossed.toml`.
- **Clock-tree hold repair stopped with RSZ-0060 after inserting 629 hold buffers.**
  Cause: the 0.25 ns clock uncertainty applied to hold too, and with a 0.2 ns hold
  margin almost every short table-feedback path needed buffers. Fix: the uncertainty on
  setup only and HOLD_SLACK_MARGIN 0.1; the repair then found no hold violation.
- **The controller's flow took 10 min at 40 % utilisation.** Pin access took about 95 s
  in each of global and detailed route, and the router started with about 900
  violations, mostly met1 shorts at the table's mux pins. Fix: 30 % utilisation (7-7.5
  min on a loaded machine). Placement without timing and routability driving, skipping
  the incremental repair, and density 0.4 with more met1 reserve gave nothing;
  `detailed_route -no_pin_access` failed with DRT-0218 once antenna repair added a diode.
- **`sta::max_fanout_violation_count` crashes OpenROAD (signal 11)** when the
  constraints set no fanout limit. The flow bench counts slew and capacitance
  violations only.
- **Icarus returns 1 for `$isunknown` of a concatenation** even when every bit is
  known. The controller bench takes it of a variable through a small function.
- **One hand-made controller slip was not caught by the bench:** `err_clr` winning over
  a dropped frame in the same cycle. The bench never lines up an `err_clr` pulse with
  the end of a dropped frame. Other hand-made slips (sdi taken raw at the synchronised
  edge, drv a cycle after vm, the output register or the table without reset, a bit
  count that wraps) each failed it.
- **The check was over its 30 min aim, and the trim's gain pick was half of every trim
  run** (512 of 968 .ac runs measured each picked code at all eight driver codes). Fix:
  step 4 measures each code at drv 7 and at its predicted code, then walks towards the
  target one driver code a round until it is bracketed; a code whose gain falls with the
  driver code is measured at all eight. At tt 1.8 V 27 C, ff 1.62 V 85 C and three
  mismatch samples the tables are identical to the exhaustive pick, in 532-563 runs
  (76-107 in step 4) and about 76 s a run instead of 120-150 s.
- **The controller's flow failed inside `make check` once check ran its parts with
  -j3** ("No rule to make target .../2_1_floorplan.sdc"): the flow's own make inherited
  the job server and ran its stages out of order. Fix: the flow's make is called with
  -j1.
- **The whole check on a clean clone now takes 30.3 min** (SIGNOFF PASS on both
  configurations, run with another worker holding about 3 of the 8 cores): about 8.5 min
  of tests, the drawn core's sign-off and the controller's flow side by side (the flow
  sets it), 20.4 min of phaser rows and 1.4 min of faults. Before the trim's step-4
  search, the typical-corner wake fault and the fault without a flow rebuild, the same
  check took 37-40 min under load.
- **The check's cost after this round** (the switch drivers, the reworked reference, the
  strobe, crossed-corner and mismatch-headroom rows): a clean-clone `.ci/run` took
  24.6 min of wall time and 156 core-minutes (9107 s user, 251 s system, from
  `/usr/bin/time`) on 8 cores, SIGNOFF PASS on all three configurations. The crossed
  corners took 320 s of wall time beside the controller's flow, and the phaser rows
  907 s. The CPU is within 4 core-minutes of the 160 core-minute budget, so the drawn
  driver needs the levers of the architecture's section 9.5 (fewer extracted devices, the
  trim's nodesets in every sweeping bench, merged fingers) before it adds devices.

- **The trim took 72 of the check's 168 core-minutes; each of its operating points took
  about 35 Newton iterations at 1.8 V, 27 C, and 330-460 at ss, -20 C, 1.62 V.** Counted
  with ngspice's `rusage totiter` after each point. Cause: each `ac` solves its
  operating point from scratch, and the nodesets on the 41 nets that no code moves came
  from one point at 1.8 V, 27 C, so at a far apply condition Newton failed and went to
  gmin stepping. Fix: one ngspice process per sign quadrant (vm[6:5]), its deck with
  nodesets on every node off the rails at its quadrant's a = 15, drv 4 solution, solved
  again at the apply condition when that differs; one process computes at a time. A
  point now takes 9-15 iterations, and about 30 at drv 7 and at a = 0 or 31, where a
  node that carries no current (the driver's dump node, an idle side's tail) starts from
  the representative's value. A drv-7 group per quadrant brought those to about 12, but
  its four more processes (about 1.1 s and 200 MB each) cost what they saved at tt, and
  four more start where the apply condition differs, so it was left out. Iterations in
  the measured points and CPU (user + sys) under `/usr/bin/time -v`, before and after:
  `signoff sim signoff/phaser.toml trim --corner tt --samples 0 --at vdd=1.8 --at
  temp=27`, 18446 (34.6 a point) and 53-65 s, 11412 (21.4) and 39-42 s (two runs each,
  alternated); `--corner ss ... --at vdd=1.62 --at temp=-20`, 62760 (114) and 115 s,
  9314 (16.9) and 50 s; `--corner ff ... --at vdd=1.98 --at temp=85`, 18061 (32.1) and
  83 s, 9909 (17.6) and 58 s (three runs side by side). The groups' own points, the
  first from zero included, add 569-1008 iterations. A trim run now starts five ngspice
  processes (nine where the apply condition differs), at most four of them at once,
  about 200 MB each. The model bench's block decks had no nodesets (365 iterations a
  point); with nodesets at code 15, drv 4 of each of their two DC circuits they take
  14-31, and `signoff sim signoff/phaser.toml model --corner tt` takes 65 s of CPU
  instead of 112 s, its child trim included.
- **Nodesets near the solution moved the trim's records by up to 0.1 deg and 0.02 dB and
  changed its table at tt.** Cause: Newton stops once its last step is under reltol
  (1e-3) and vntol (1 uV), and from a near start that comes a step early. The old
  start-up nodesets had the same fault, smaller: 1e-4 deg at tt, but 0.005 dB on
  mismatch seed 2 (the stage-2 tail left 0.14 mV off), which moved the predicted driver
  code of 1-4 codes and so the table on both seeds run. Fix: reltol 1e-6 and vntol 1e-7
  in the trim's and the model's decks (reltol 1e-7 needs gmin stepping), about one more
  iteration a point. Every start then gives the same tables and signoff figures: against
  the old nodesets at these tolerances, at tt, ss, ff and both seeds, records agree
  within 1.4e-4 deg and 1.5e-5 dB, and at most 2 of results.md's 72 lines of
  three-decimal figures differ, in the last digit. Against the old tolerances, the
  tables at tt, ss and ff are unchanged, s21_db reads 12.4833 at ss (12.4832) and 6.6673
  at ff (6.6672), and each seed's table changed (seed 1: gain_rms_db 0.0505, was
  0.0480).
- **The channel simulated every finger of the drawn core as its own MOSFET** (179 of them,
  33 all-vss dummies among them), so a channel run cost about three times the schematic's.
  Fix: `make extract` takes the tool's extracted netlist and merges each device's
  parallel fingers (one model, width and length, the same gate, bulk and channel nets)
  into one device with nf set and each net's junction areas added
  (`layout/merge_fingers.tcl`, tests in `tests/merge.test`); the channel's configurations
  name it as the leaf's `extracted` netlist, which signoff matches against the schematic.
  vm_core goes from 179 to 58 devices. At tt, 1.8 V, 27 C the figures agree to the
  printed digits or within 0.003 dB (op1db -5.738 against -5.737 dBm, t_wake 20.98 ns
  both, strobe 0.9835 against 0.9838, headroom 125.51 mV both, trim 0.8324 against
  0.8328 deg), and the CPU of a run falls: trim 26 s against 44 s, p1db 29 s against
  48 s, wake 22.5 s against 38 s, headroom 21 s against 37 s, strobe 9.4 s against
  14.6 s (`signoff sim signoff/phaser.toml BENCH --corner tt`, each with and without the
  `extracted` key, four at a time). The kit's mismatch scales with the whole device's
  W and L, so a merged device draws as its fingers do together.
- **The check's cost with both leaves drawn:** a clean-clone `.ci/run` (empty HOME, 8
  cores) took 10.9 min of wall time and 57 core-minutes (3172 s user, 226 s system, from
  `/usr/bin/time`), SIGNOFF PASS on all four configurations; the phaser rows took 290 s
  of wall time and its faults 51 s, the crossed corners 124 s beside the controller's
  flow. A second clean-clone run, after the code alters were shared between the trim
  and the model, took 9.9 min and 52 core-minutes (2923 s user, 207 s system) and gave
  the same values. Before the drawn driver it was 24.6 min and 156 core-minutes. The merged fingers
  and the trim's quadrant nodesets more than paid for the driver's 119 extracted
  MOSFETs.

