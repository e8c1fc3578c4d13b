# guidebeam_phaser datasheet

guidebeam_phaser is one channel of a 2.4 GHz phased-array transmitter on SKY130, built
from 1.8 V devices only. It sets 64 phase states 5.625 deg apart with levelled gain, and
wakes from power-down in tens of nanoseconds, so the radio can be duty-cycled. An RC
polyphase makes I and Q. A vector modulator of four Gilbert-type pairs, fed by
complementary binary I/Q current DACs, adds them with signs and weights set by a 7-bit
code. A two-stage driver with a 3-bit gain array levels the amplitude, and a bias block
with power-down feeds the three. A Tcl trim measures the channel at each process corner
and builds the 64-state table, a SystemVerilog controller loads the table over a serial
port and applies one entry on a strobe, and a real-number model predicts the channel
from block simulations.

No switch sits in the signal path. The signs and the code steer DC tail current only,
so every state has the same RF path.

## Block diagram

```
            vcm                     vbn_dac                    vbn_d1, vbn_d2
             |                         |                             |
 rf_in± -||--+-[ RC-CR ]-[ RC-CR ]-> I±,Q± -> [ 4 Gilbert pairs  ] -> vm± -> [ stage 1 ] -> [ stage 2 ] -> rf_out±
             ppf (two stages)                [ I/Q current DAC  ]          [ 3-bit gain ]   [ R load  ]
                                              vm_core (drawn)               driver (drawn)
 iref -> bias (power-down by en, vcm regulator) -> vbn_dac, vbn_d1, vbn_d2, vcm

 sclk, sdi, cs_n -> phaser_ctrl: 64 x {vm[6:0], drv[2:0]}; strobe + state[5:0] -> vm, drv
```

## Pins

Channel (`cells/phaser_channel.sp`):

| Pin | Direction | Description |
|---|---|---|
| rf_inp, rf_inn | in | RF input, 100 ohm differential source, AC-coupled inside |
| rf_outp, rf_outn | out | RF output into the next stage, 100 ohm in parallel with 200 fF |
| vm6 | in | I sign (1 = negative) |
| vm5 | in | Q sign (1 = negative) |
| vm4..vm0 | in | a: I magnitude a units, Q magnitude 31 - a units |
| drv2..drv0 | in | driver gain code, 0 = least gain |
| en | in | 1 = active, 0 = power-down |
| iref | in | 50 uA reference current into the pin, present in power-down too |
| vdd, vss | supply | 1.62 to 1.98 V |

Logic inputs are 1.8 V CMOS levels. The designed phase of code c is
atan2(+/-(31 - a), +/-a) with the signs of vm6 and vm5.

Controller (`rtl/phaser_ctrl.sv`):

| Port | Direction | Description |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous reset, active low |
| sclk, sdi, cs_n | in | serial port, sclk at most clk/4 |
| strobe | in | one clk cycle: apply the entry of `state` |
| state[5:0] | in | phase state to apply |
| err_clr | in | clears `err` |
| vm[6:0], drv[2:0] | out | applied codes, to the channel's vm and drv pins |
| err | out | a frame was dropped since reset or the last `err_clr` |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Frequency | 2.40 to 2.48 GHz |
| Source and load | 100 ohm differential source; 100 ohm in parallel with 200 fF load |
| Reference | 50 uA into iref from its own source |
| Process corners | tt (1.8 V, 27 C), ss (res and cap high), ff (res and cap low) |

## Results

Every channel figure is simulated in ngspice with the extracted vm_core and driver (each
device's fingers merged into one) and the schematics of ppf and bias ("extracted core
and driver" below), except where the source says model or gate-level. The run is
`make check` unless another command is named; each figure is the worst over the
conditions given, and the range per corner is given where it helps. Limits are the
specification's unless the row is the project's own.

| Figure | Value | Limit | Condition | Source | Run |
|---|---|---|---|---|---|
| Phase error after trim, RMS | 1.34 deg (tt 0.83-0.96, ss 0.77-0.97, ff 1.08-1.34) | at most 2.8 deg | tt, ss, ff, each at 1.62/1.98 V and -20/85 C, worst of 2.40/2.44/2.48 GHz | extracted core and driver | `make check` |
| Phase error before trim, RMS | 4.90-6.83 deg | reported | as above | extracted core and driver | `make check` |
| Phase error after trim, typical | 0.828 deg | at most 2.8 deg | tt, 1.8 V, 27 C | extracted core and driver | `make trim` |
| Phase error after trim, mismatch | 0.901 deg (30 seeds: 0.766-0.901) | at most 2.8 deg | tt, table rebuilt for each seed | extracted core and driver | `make check` |
| Gain error after trim, RMS | 0.114 dB (tt 0.044-0.062, ss 0.065-0.073, ff 0.084-0.114) | at most 0.8 dB (stretch 0.4) | as phase error | extracted core and driver | `make check` |
| Gain error before trim, RMS | 0.078-0.245 dB | reported | as phase error | extracted core and driver | `make check` |
| Gain error after trim, mismatch | 0.076 dB (30 seeds: 0.044-0.076) | at most 0.8 dB | tt, 30 seeds | extracted core and driver | `make check` |
| Levelled gain (S21) | +4.28 dB (tt 6.7-12.3, ss 8.2-12.7, ff 4.3-13.5) | at least -6 dB (stretch 0) | as phase error | extracted core and driver | `make check` |
| Output 1 dB compression | -7.22 dBm (tt -6.63 to -5.22, ss -6.20 to -4.89, ff -7.22 to -5.42) | at least -8 dBm | 2.44 GHz, every corner at 1.62/1.98 V and -20/85 C, lower of code 31 at drv 0 and code 15 at drv 7 | extracted core and driver, transient | `make check` |
| Driver phase change over its eight codes | 0.67 deg (0.50-0.67) | at most 4 deg | as compression, worst band edge | extracted core and driver | `make check` |
| Driver gain range and largest step | 1.39-1.60 dB, steps 0.19-0.25 dB (0.253 dB at ff, -20 C, 1.62 V), monotonic | project's own | as compression | extracted core and driver | `make check` |
| Driver alone: gain range and phase spread over its eight codes | range 1.40-1.57 dB (tt 1.51); spread 0.48-0.76 deg (tt 0.66) | at least 1.2 dB; at most 2 deg (project's own) | tt, ss, ff; 2.44 GHz, fed at vm_core's output common mode through 270 ohm a side, into 100 ohm and 200 fF | extracted driver | `signoff run signoff/driver.toml` |
| Wake-up time | 29.2 ns (tt 19.3-23.9, ss 23.0-29.2, ff 16.9-18.9) | at most 250 ns | as compression, en edge to within 0.5 dB and 3 deg of settled | extracted core and driver, transient | `make check` |
| Wake-up time, typical | 21.0 ns | at most 100 ns (project's own) | tt, 1.8 V, 27 C | extracted core and driver, transient | `make check` |
| vcm settling to 1 % | 17.0-31.6 ns | reported (budgets: time constant at most 15 ns, 1 % within 40 ns of en) | as compression | extracted core and driver, transient | `make check` |
| Active power | 28.1 mW | at most 32 mW | tt, 1.8 V, 27 C, drv 7 | extracted core and driver, transient | `make check` |
| Active power at the supply ends | 24.0 mW at 1.62 V, 32.2 mW at 1.98 V | reported | tt, 27 C, drv 7 | extracted core and driver, transient | `make check` |
| Power-down supply current | 0.219 uA from vdd; the 50 uA reference still flows from its own pin | reported | tt, 85 C | extracted core and driver, transient | `make check` |
| Headroom (least Vds - Vdsat) | 65.4 mV | at least 50 mV (project's own) | every corner at 1.62/1.98 V and -20/85 C, full code, quiet and full swing, drv 7 and drv 0 | extracted core and driver | `make check` |
| vcm loop phase margin | 54.4 deg | at least 45 deg (project's own) | as headroom | extracted core and driver (whole channel) | `make check` |
| Headroom on mismatch seeds | 77.0 mV (12 seeds: 77.0-97.7) | at least 50 mV (project's own) | ss, 1.62 V, 85 C, fixed seeds | extracted core and driver | `make check` |
| Headroom at crossed corners | 63.6 mV | at least 50 mV (project's own) | ss with low R and C, ff with high R and C, sf, fs, each at 1.62/1.98 V and -20/85 C | extracted core and driver | `make check` (`signoff/crossed.toml`) |
| vcm loop phase margin at crossed corners | 54.2 deg | at least 45 deg (project's own) | as above | extracted core and driver (whole channel) | `make check` (`signoff/crossed.toml`) |
| DAC current through a code change | 0.980 of settled at least (0.980-0.988) | at least 0.8 (project's own) | every corner at 1.62/1.98 V and -20/85 C; both sign bits flipped and a = 15 <-> 16, each both ways, drv 7 | extracted core and driver, transient | `make check` |
| Carrier settling after a code change | 1.64 ns (1.23-1.64) | at most 3 ns (project's own) | as above, code edge to within 0.5 dB and 3 deg of the new state | extracted core and driver, transient | `make check` |
| vm_core gain span over 128 codes | 0.475 dB (tt), 0.300 dB (ss), 0.788 dB (ff) | at most 1.5 dB (project's own) | vm_core alone, 2.44 GHz | extracted vm_core | `signoff run signoff/vm_core.toml` |
| Model against transistors, trimmed phase RMS | 0.009 deg (model 0.837 deg, transistors 0.828 deg) | at most 1 deg | tt, 1.8 V, 27 C | model from block simulations, and extracted core and driver | `make check` |
| Model polyphase quadrature error, balanced split | 0.34 deg | at most 3 deg (project's own) | tt, 2.40-2.48 GHz | model | `make check` |
| Model polyphase I/Q imbalance, balanced split | 0.039 dB | at most 0.5 dB (project's own) | tt, 2.40-2.48 GHz | model | `make check` |
| Beam pointing error, four elements | 0.95 deg worst of 100 beams (1.49 deg worst of 4000) | reported | tt, steering 0/15/30/45 deg, element errors 2 deg and 0.25 dB RMS | model | `make check`; `make beams` |
| Controller bench failures | 0 failures (801 checks on the RTL, 801 on the flow's netlist) | 0 | Icarus, sclk at clk/4 with random phase, the model's trimmed table | RTL and the flow's gate-level netlist | `make check` |
| Controller setup and hold slack | 10.27 ns, 0.194 ns (fast corner) | at least 0 | 50 MHz, sky130hd slow and fast corners, 5 % derate | the flow's final layout with parasitics | `make check` |
| Controller DRC errors | 0 (router 0, KLayout 0, antenna 0) | 0 | the flow's final layout: router, KLayout deck, antennas | the flow's final layout | `make check` |

## Trim procedure

The trim is `benches/trim.tcl`, using the procedures of `tcl/trim.tcl`. It drives
ngspice in pipe mode, one process for each sign quadrant (vm[6:5]) whose deck carries
nodesets at that quadrant's solution, one process computing at a time; it changes the
code sources with `alter` and runs each measurement as one `.ac` at 2.40, 2.44 and
2.48 GHz. Every record carries the
simulator's read-back of its request number, temperature, v(vdd) and the I- and Q-side
DAC currents, and every batch of records is checked before it is used. Any failure
prints `trim: ERROR:` with the reason and exits non-zero, so no table or figure is
written. `make trim` runs it at tt and prints the result.

1. **Build condition.** Inputs: the process corner, the netlist with the extracted
   vm_core and driver, the header's apply condition. The deck is built at 1.8 V and 27 C
   with Newton tolerances of 1e-6 (relative) and 0.1 uV. A first operating point gives
   nodesets for the nets that no code moves, and each quadrant's process gets nodesets on
   every node at its own representative code (a = 15, drv 4), solved again at the apply
   condition when that differs. Checks: the header's `.temp` and vdd equal the run's
   condition; at least 20 nodesets. Failure prints, for
   example, `trim: ERROR: header .temp 85 differs from SIGNOFF_TEMP 27` or `trim:
   ERROR: only 12 nodesets from the first operating point`.
2. **Measure.** All 128 codes at driver code 4 (step 2a) and code 31 at driver codes 0
   to 7 (2b). From these each code's levelling driver code is predicted, and all 128
   codes are measured again at their predicted codes (2c). Outputs: the records, in
   `records.txt`. Checks on every record: it answers its own request (not the previous
   one), reads back 27 C within 0.01 C and 1.8 V within 1 mV, the DAC total is within
   10 % of step 2a's median, and the I-side share is within 0.03 of a/31. Failure
   prints, for example, `trim: ERROR: step 2a: check: record seq 17 (code 16 drv 4) is
   stale: it reads back the previous request's sequence number 16`.
3. **Phase pick.** Input: step 2c's records. The reference is the phase of code 31 at
   2.44 GHz. Each state i takes the code whose phase is nearest reference + i x 5.625
   deg, wrapped; equal distance takes the lower code. Check: each code once, the
   reference present. Failure prints `trim: ERROR: phase pick: code 31 given twice` or
   `trim: ERROR: phase pick: reference code 31 missing`.
4. **Gain pick.** Each picked code is measured at driver code 7 and at its predicted
   driver code (step 2c's record is reused). The target is the least, over the codes,
   of each code's largest measured gain. Each code is then measured at the next driver
   code towards the target, one checked batch a round (steps 4.1, 4.2, ...), until the
   target lies between two neighbouring measured driver codes, or below 0 or above 7.
   Each state takes the measured driver code nearest the target; equal distance takes
   the lower code. A code whose measured gain falls as the driver code rises is measured
   at all eight. When every picked code's gain rises with the driver code, the table is
   the one that measuring all eight gives (77 runs in place of 512 at tt). Checks: each
   round's read-backs as in step 2, every code at drv 7 once, and the target bracketed.
   Failure prints, for example, `trim: ERROR: gain pick: the search is not done: 1 pairs
   to measure, the first code 40 drv 3` or `trim: ERROR: gain search: code 40 drv 3
   given twice`.
5. **Write the table.** Output: `table.txt`, a header naming the corner and seed and 64
   lines `state vm drv`. The table is read back with the strict reader and only that
   reading is used: 64 lines, each state once, vm 0-127, drv 0-7, every field a plain
   decimal (`031` and `0x1f` are refused). Failure prints the line, for example `trim:
   ERROR: table read-back: .../table.txt line 5: vm is not a plain decimal: '4 031 6'`.
6. **Canary and apply.** The table is applied at the build condition and must give
   step 4's phases and gains within 0.01 deg and 0.001 dB. It is then applied unchanged
   at the run's supply and temperature at all three frequencies, with the read-backs
   checked against that condition. Outputs: `phase_rms_deg`, `gain_rms_db`, `s21_db`
   (worst frequency), the untrimmed figures, and `results.md` with every state's
   errors and the count of states at each driver code. Failure prints, for example,
   `trim: ERROR: canary: state 12 (code 44 drv 6) gives ... deg ... dB, step 4 gave ...`.

Phase error of state i is wrap(phase_i - phase_0 - i x 5.625 deg), with state 0 at the
same condition; gain error is the state's gain less the mean of the 64. Untrimmed
figures take the code whose designed phase is nearest each state, at driver code 4.

## Controller

A frame is 16 bits, MSB first: `{addr[5:0], drv[2:0], vm[6:0]}`. Bits are taken on
rising sclk edges while cs_n is low, and the frame is written into table entry `addr`
when cs_n rises after exactly 16 bits. Any other count drops the frame, keeps the table
and sets `err`. `err` stays set until reset or `err_clr`; a later good frame does not
clear it, so a table load that lost an entry still shows the error at its end.

sclk, sdi and cs_n pass through the same two-flop synchroniser, so each bit is taken
with its own edge. sclk may run at up to clk/4 (12.5 MHz at 50 MHz) with any phase
against clk. A one-cycle `strobe` loads the entry of `state` into one 10-bit output
register, so vm and drv change together, on the clk edge that samples the strobe. After
reset the table, every output and `err` are 0.

The controller goes through the kit's stock OpenROAD flow for sky130hd (`make flow`) at
50 MHz with the slow and fast Liberty corners; its slack, DRC and bench figures are in
the results table, and `doc/controller.md` gives its ports, checks and flow settings.

## Power-down and wake

With en low, every mirror gate and vcm are clamped to vss and the vcm regulator is off.
The 50 uA reference still flows from its own pin into the always-on iref diode.
The supply current in power-down is 0.219 uA at tt, 85 C; the reference's 50 uA comes
from the bench's own source and is reported beside it.

When en rises the 100 uA master charges the PMOS mirror gates, the reference branches
(100 uA into vm_core, 150 and 300 uA into the driver's two reference diodes) charge
their gate nets, and the vcm regulator drives the polyphase's common-mode network
through its output device, which sources about 0.5 mA while the network charges; vcm is
within 1 % in 17.0-31.6 ns. The carrier is within 0.5 dB and 3 deg of its settled value
16.9-29.2 ns after the enable edge over every corner, supply and temperature (limit
250 ns), and 21.0 ns at tt, 1.8 V, 27 C (the project's own line for the typical corner
is 100 ns). The wake bench
runs 500 ns and takes the settled carrier from its last 100 ns, which must agree with the
100 ns before within 0.05 dB and 0.3 deg.

## Code changes

The controller applies a new entry on a strobe while the carrier runs. In vm_core each
sign and code switch pair is driven from its own driver, in which each gate rises before
the other falls, so no code change stops the DAC current: through a flip of both sign
bits and through a = 15 <-> 16, in both directions, the DAC total stays at 0.980 or more of its
settled value, and the carrier is within 0.5 dB and 3 deg of its new state within 1.64 ns
after the code edge, over every corner, 1.62/1.98 V and -20/85 C (`strobe` bench, codes
through 1 kohm with 100 ps source edges, drv 7). Each code pin loads its source with
5 um of gate.

## Plots

Made by `make plots`: the trim, compression and wake plots from the extracted core and
driver at tt, 1.8 V, 27 C (`signoff sim signoff/phaser.toml trim p1db wake --corner tt --samples 0
--at vdd=1.8 --at temp=27`), the beam from the model with `model/params_tt.txt` and
`model/table_tt.txt`, and the layout from the built GDS (`make layout-png`). The
generator is `tcl/plots.tcl` with gnuplot.

Phase error (untrimmed and trimmed) and gain error of each state at 2.44 GHz (extracted
core and driver):

![trim](plots/trim_states.png)

Output power against available input power at 2.44 GHz for the two bounding pairs
(extracted core and driver, transient):

![compression](plots/compression.png)

The carrier at the output after the enable edge, against its settled value (extracted
core and driver, transient; the dashed lines are the 0.5 dB and 3 deg bounds):

![wake](plots/wake.png)

Array factor of four elements at half-wavelength spacing, each taking the table state
nearest its steering phase, with the model's complex gain of that state (model, no
element errors):

![beam](plots/beam.png)

The drawn vm_core with its switch drivers (Magic, from the kit's generators; 5617 um2,
179 MOSFETs extracted):

![vm_core layout](vm_core_layout.png)

The drawn driver (Magic, from the kit's generators; 6912 um2, 119 MOSFETs extracted;
`make layout-png`):

![driver layout](driver_layout.png)

## What was not run

- No layout of the polyphase or the bias: those blocks are simulated as schematics with
  estimated wire loads, and the routes between the leaves are estimates too (vmp and
  vmn 7.5 fF each in `cells/phaser_channel.sp`). The extracted vm_core and driver have
  capacitance only (no wire resistance, no inductance), so no simulation sees a supply
  drop or a gate's resistance; the driver's trunks and drops are a hand model in the
  design notes.
- No noise analysis of any kind; ngspice's devices are silent in transient.
- No measurement of the compression, the wake or the trim at crossed process corners.
  The check holds the headroom and the vcm loop there (`signoff/crossed.toml`: ss
  transistors with low R and C, ff with high R and C, sf and fs, each at 1.62/1.98 V and
  -20/85 C); `make crossed` also ran the polyphase and vm_core block benches and the
  driver phase there, outside the check (`doc/records/crossed.md`). The vcm settling at
  the crossed corners (14.1-36.2 ns) was run once while the reference was designed, not
  in the check.
- Code changes are measured on two changes (both sign bits, and a = 15 <-> 16, both
  ways) at drv 7; other code pairs and drv changes were not run.
- The trim's mismatch run covers the typical corner only (30 seeds). The headroom's
  mismatch run covers ss, 1.62 V, 85 C only (12 seeds), where the stacks are tightest.
- The model is built and compared at tt only; its beams use assumed element errors
  (2 deg, 0.25 dB RMS) for the routing and antenna feed beyond the channel.
- The controller is simulated in Icarus with unit delays on the flow's netlist; timing is
  by static analysis at the slow and fast Liberty corners, not by simulation. No LVS of
  the controller's layout: the flow's own LVS step fails as installed on sky130hd.
