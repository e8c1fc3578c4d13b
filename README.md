# guidebeam_phaser

One channel of a 2.4 GHz phased-array transmitter on SKY130 (1.8 V devices only). An RC
polyphase makes I and Q, a vector modulator of four Gilbert-type pairs fed by
complementary binary I/Q current DACs sets the phase (a 7-bit code of two quadrant bits
and a 5-bit complementary magnitude), and a two-stage driver with a 3-bit gain array
levels the amplitude. A bias block with power-down feeds them. A Tcl trim measures the
channel and builds a 64-state table (5.625 degree steps, levelled gain) at each process
corner. The vector modulator core and the driver are drawn in Magic, and every channel
figure is taken with both extracted netlists in place.

```
            vcm                     vbn_dac                    vbn_d1, vbn_d2
             |                         |                             |
 rf_in± -||--+-[ RC-CR ]-[ RC-CR ]-> I±,Q± -> [ 4 Gilbert pairs  ] -> vm± -> [ stage 1 (CSA) ] -> [ stage 2 ] -> rf_out±
  100R   Cac   stage 1    stage 2            [ on shared R load ]          [ R load, 3-bit  ]    [ R load    ]   100R || 200fF
 source  cells/ppf.sp                        [ I/Q steering DAC ]          cells/driver.sp
                                              cells/vm_core.sp              (drawn: layout/driver.tcl)
                                              (drawn: layout/vm_core.tcl)
 iref -> cells/bias.sp (power-down by en, vcm regulator) -> vbn_dac, vbn_d1, vbn_d2, vcm
 cells/phaser_channel.sp wires the four leaves
```

## Results

`make check` (the CI command) ends SIGNOFF PASS on all four configurations
(`phaser.toml`, `vm_core.toml`, `driver.toml`, `crossed.toml`) with nothing on the
project's pending list. A clean-clone run of `.ci/run` took 9.9 min and 52
core-minutes of CPU (user and system time of `/usr/bin/time`) on 8 cores, against the
project's budget of 30 min and 160 core-minutes (an earlier run of the same circuit took
10.9 min and 57 core-minutes). The channel figures below come from that run. They are
simulated with the extracted vm_core and driver (each device's parallel fingers merged
into one, `make extract`) and the schematics of ppf and bias;
the signoff table marks these rows "on the schematic" because two of the four blocks
are still simulated as schematics. The column "schematic driver" gives each figure as
it was with the driver's schematic (with its 10 fF wire loads) in place of its layout,
from a `signoff run signoff/phaser.toml` of the same circuit before the layout landed.
Each figure is the worst over the conditions named, and `signoff run` writes every value
to `build/signoff/NAME/spec/values.csv`. Limits are the specification's (section 6)
unless the row is named as the project's own. The datasheet (`doc/datasheet.md`) gives
the same figures with the trim procedure and the plots.

| Row | Figure | Schematic driver | Limit | Conditions | Source and command |
|---|---|---|---|---|---|
| phase_rms | 1.34 deg worst (tt 0.83-0.96, ss 0.77-0.97, ff 1.08-1.34); untrimmed 4.90-6.83 deg | 1.34 deg | at most 2.8 deg | tt, ss, ff, each at 1.62/1.98 V and -20/85 C, worst of 2.40/2.44/2.48 GHz | extracted core and driver, `make check` |
| phase_rms_typical | 0.828 deg | 0.834 deg | at most 2.8 deg | tt, 1.8 V, 27 C | extracted core and driver, `make check` or `make trim` |
| phase_rms_mismatch | 0.901 deg worst (30 seeds: 0.766-0.901) | 0.904 deg | at most 2.8 deg | tt, table rebuilt for each seed | extracted core and driver, `make check` |
| gain_rms | 0.114 dB worst (tt 0.044-0.062, ss 0.065-0.073, ff 0.084-0.114); untrimmed 0.078-0.245 dB | 0.115 dB | at most 0.8 dB (stretch 0.4) | as phase_rms | extracted core and driver, `make check` |
| gain_rms_mismatch | 0.076 dB worst (30 seeds: 0.044-0.076) | 0.076 dB | at most 0.8 dB | as phase_rms_mismatch | extracted core and driver, `make check` |
| s21 (levelled gain) | +4.28 dB worst (tt 6.7-12.3, ss 8.2-12.7, ff 4.3-13.5) | +4.80 dB | at least -6 dB (stretch 0) | as phase_rms | extracted core and driver, `make check` |
| op1db | -7.22 dBm worst (tt -6.63 to -5.22, ss -6.20 to -4.89, ff -7.22 to -5.42) | -6.98 dBm | at least -8 dBm | every corner at 1.62/1.98 V and -20/85 C, lower of the two bounding pairs | extracted core and driver, transient, `make check` |
| drv_phase | 0.67 deg worst (0.50-0.67); range 1.39-1.60 dB, steps 0.19-0.25 dB, monotonic | 0.61 deg | at most 4 deg | as op1db | extracted core and driver, `make check` |
| wake | 29.2 ns worst (tt 19.3-23.9, ss 23.0-29.2, ff 16.9-18.9); vcm within 1 % in 17.0-31.6 ns | 29.2 ns | at most 250 ns | as op1db | extracted core and driver, transient, `make check` |
| wake_typical (project) | 21.0 ns | 21.0 ns | at most 100 ns | tt, 1.8 V, 27 C | extracted core and driver, transient, `make check` |
| power | 28.1 mW (drv 7); 32.2 mW at 1.98 V and 24.0 mW at 1.62 V, reported | 28.1 mW | at most 32 mW | tt, 1.8 V | extracted core and driver, transient, `make check` |
| pd_current | I(vdd) 0.219 uA with en low; the 50 uA reference still flows from its own pin | 0.219 uA | reported | tt, 85 C | extracted core and driver, transient, `make check` |
| headroom (project) | 65.4 mV worst (ff, 1.98 V, 85 C, the vcm regulator's sense device) | 65.4 mV | at least 50 mV | every corner, 1.62/1.98 V, -20/85 C; drv 7 and drv 0, quiet and at full swing | extracted core and driver, `make check` |
| headroom_mismatch (project) | 77.0 mV worst (12 seeds: 77.0-97.7) | 76.0 mV | at least 50 mV | ss, 1.62 V, 85 C, fixed mismatch seeds | extracted core and driver, `make check` |
| headroom_crossed (project) | 63.6 mV worst (sf, 85 C, 1.98 V) | not run | at least 50 mV | ss with low R and C, ff with high R and C, sf, fs, each at 1.62/1.98 V and -20/85 C | extracted core and driver, `make check` (`signoff/crossed.toml`) |
| vcm_loop_pm (project) | 54.4 deg worst (ff, 1.98 V, 85 C) | 54.4 deg | at least 45 deg | as headroom | extracted core and driver, `make check` |
| vcm_loop_pm_crossed (project) | 54.2 deg worst (ff with high R and C, 1.98 V, 85 C) | not run | at least 45 deg | as headroom_crossed | extracted core and driver, `make check` (`signoff/crossed.toml`) |
| strobe_dac_current (project) | 0.980 of the settled DAC current at least (0.980-0.988) | 0.980 | at least 0.8 | every corner, 1.62/1.98 V, -20/85 C; both sign bits flipped and a = 15 <-> 16, each both ways, drv 7 | extracted core and driver, transient, `make check` |
| strobe_settle (project) | 1.64 ns worst (1.23-1.64) | 1.64 ns | at most 3 ns | as strobe_dac_current; code edge to within 0.5 dB and 3 deg of the new state | extracted core and driver, transient, `make check` |
| model_agreement | 0.009 deg (model 0.837 deg, transistors 0.828 deg) | 0.002 deg | at most 1 deg | tt, 1.8 V, 27 C | model from block simulations against the extracted core and driver, `make check` |
| model_ppf_quadrature, model_ppf_balance (project) | 0.34 deg, 0.039 dB | 0.34 deg, 0.039 dB | at most 3 deg, 0.5 dB | tt, balanced split, 2.40-2.48 GHz | model, `make check` |
| ctrl_bench | 0 failures (801 checks on the RTL, 801 on the flow's netlist) | | 0 | Icarus, sclk at clk/4 with random phase, the model's table | RTL and gate-level netlist, `make check` |
| ctrl_setup_slack, ctrl_hold_slack | 10.27 ns, 0.194 ns (fast corner) | | at least 0 | sky130hd slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate, 50 MHz | the flow's final layout with parasitics, `make check` |
| ctrl_drc | 0 (router 0, KLayout 0, antenna 0) | | 0 | the flow's final layout | `make check` |
| gain_span (vm_core) | 0.475 dB (tt), 0.300 dB (ss, 1.62 V, 85 C), 0.788 dB (ff, 1.98 V, -20 C) | | at most 1.5 dB | extracted vm_core alone, 128 codes at 2.44 GHz | extracted, `signoff run signoff/vm_core.toml` |
| drv_range, drv_spread (driver) | range 1.40-1.57 dB (tt 1.51); spread 0.48-0.76 deg (tt 0.66) | 1.41-1.58 dB; 0.42-0.73 deg | at least 1.2 dB; at most 2 deg | extracted driver alone at tt, ss and ff, fed at vm_core's output common mode through 270 ohm a side into 100 ohm and 200 fF, eight codes at 2.44 GHz | extracted, `signoff run signoff/driver.toml` |

The driver's extracted wiring is larger than the 10 fF that each of its RF nets carried
in the schematic: s1p 44.7 fF and s1n 46.2 fF (12.9 fF of each to the stage-1 tail),
rf_outp 29.9 fF and rf_outn 28.3 fF (about 17 fF of each to the stage-2 tail), vmp
13.7 fF and vmn 14.6 fF, each the sum of that net's couplings in the extracted netlist
of `signoff extract signoff/driver.toml driver`. The route from
vm_core to the driver adds an estimated 7.5 fF to each of vmp and vmn in
`cells/phaser_channel.sp` (15 um of met2 between vss shields). Together they cost about
0.5 dB of levelled gain and 0.24 dB of op1db at the worst condition (ff, 1.62 V, 85 C).
Two design budgets of the architecture are missed by small amounts, neither of them a
row: the largest driver step is 0.253 dB at ff, -20 C, 1.62 V (budget 0.25 dB), and
active power at 1.98 V is 32.2 mW (budget 32 mW there); the design notes give both.

The trim tables use only driver codes 4-7 (4, 14 and 46 states at drv 5, 6 and 7 at tt,
1.8 V, 27 C); the driver keeps a 1.39-1.60 dB range for seeds and corners, and its lowest
code keeps 74 % of the stage-1 current so that it does not set op1db. The per-state table of a trim run
(phase and gain error of each state, untrimmed beside trimmed, and the count of states
at each driver code) is written to `results.md` in its run folder; `make trim` prints it.

The vcm reference follows the transistors: the regulator's tail stand-in is an nfet in
triode with its gate on vcm, so vcm sits in the middle of its window at ss, 1.62 V, 85 C
and moves with the unit sources' Vdsat rather than with the resistor corner.
`signoff/crossed.toml` holds the headroom and the vcm loop at the crossed corners (slow
transistors with low-R, low-C passives, fast with high-R, high-C, sf and fs); it has its
own library of the four leaves and includes nothing of `phaser.toml`. `make crossed`
runs the polyphase and vm_core block benches and the driver phase there too, outside
the check (record `doc/records/crossed.md`).

## The drawn core

![vm_core layout](doc/vm_core_layout.png)

`layout/vm_core.tcl` places every device of `cells/vm_core.sp` from the kit's Magic
generators and wires it with explicit shapes. The 31 unit sources sit in a 3 x 11
common-centroid core with bit 0 at the centre and every other bit point-symmetric about
it, inside a full ring of dummies; the DAC's reference diode takes a site of the centre
row beside them, so the bias sends vm_core a current, not a gate voltage. Each pair
device is split in two halves mirrored about the row centre, the load resistors are in
A-B-B-A order with end dummies, and the gate and output wires run between vss shields.
The seven switch drivers sit in a column beside the sign switches, one slice a switch
pair, so that every code change makes before it breaks. The vdd strip at the pin is
1.4 um of met1 (2.2 mA/um). The core covers 5617 um2 and extracts to 179 MOSFETs.
`signoff run signoff/vm_core.toml` gives zero DRC errors in the KLayout deck and in
Magic's full rules, an LVS match, and the gain-span row above; the planted fault
`unit_wrong_bit` (one unit's drain on the wrong bit) fails LVS. The picture is drawn from
the built GDS by `make layout-png`.

## The drawn driver

![driver layout](doc/driver_layout.png)

`layout/driver.tcl` draws `cells/driver.sp` in the same way, with the shape helpers it
shares with vm_core in `layout/shapes.tcl`. Each RF pair is one device split into halves
in A-B-B-A order with a one-finger dummy at each end, its gate straps on two rings and
its drain risers mirror images about the pair's axis; the neutralising capacitors are
mirror images about stage 1's axis. The stage-1 tail (base and three legs) is one row of
24/0.5 fingers, each leg symmetric about leg a at its centre, with XRD1 at the row's end;
the stage-2 tail is one row of 48/0.35 fingers turned along x with XRD2 at its centre;
the loads sit dummy, A, B, dummy. The tail bypass, three 28.8 um MIM units on one vss m3
sheet, covers the bottom band: the code inverters, the switches and both tails. vmp and
vmn enter on the left edge at vm_core's pitch, rf_outp and rf_outn leave on the right
edge, drv2..drv0, vbn_d1 and vbn_d2 come in on the bottom edge at the left, and the vdd
and vss pins sit at the right end of the top and bottom rails. The cell is 96 x 72 um
(6912 um2) and extracts to 119 MOSFETs. `signoff run signoff/driver.toml` gives zero DRC
errors in both decks, an LVS match, and the gain-range and phase-spread rows at tt, ss
and ff. The trunks, their drops and the layout's failures are in `doc/design-notes.md`;
the picture is drawn from the built GDS by `make layout-png`.

Both drawn leaves are simulated in the channel from their extracted netlists. Magic
extracts every finger as its own MOSFET (179 in vm_core, 119 in the driver), which makes
a channel run 1.5 to 1.7 times dearer than with the fingers merged (the trim at tt took
44 s of CPU against 26 s); `make extract` merges
the parallel fingers of each device into one with nf set (58 and 27 devices), and the
channel's configurations name the merged netlists as the leaves' `extracted` netlists,
which signoff matches against the schematics. At tt the merged and unmerged core gave
the same figures to within 0.003 dB (design notes).

## Commands

    make check     # the test command (CI runs it): make test, the drawn core's and the
                   # drawn driver's signoff runs and the crossed corners beside the
                   # controller's flow, then signoff run on signoff/phaser.toml, then
                   # prints signoff/pending
    make trim      # build the 64-state table at tt and apply it at 1.8 V, 27 C and at the
                   # four supply and temperature extremes; prints the results
    make test      # tcltest cases of the trim, the netlist look-ups, the finger merge, the
                   # posts, the model's parameter reader and the controller bench's parsers
    make layout    # build/gds/vm_core.gds and driver.gds from layout/*.tcl (Magic, batch)
    make extract   # the drawn leaves' extracted netlists with merged fingers, build/merged
    make driver    # signoff run on signoff/driver.toml, the drawn driver alone
    make flow      # the controller through the kit's sky130hd flow, into build/flow
    make model-params  # the model's parameters and trim table at tt (model/*_tt.txt)
    make beams     # a thousand beam trials with the model; record doc/records/beams_tt.md
    make crossed   # each block's shortest bench at the crossed corners; doc/records/crossed.md
    make plots     # the datasheet's plots into doc/plots (needs gnuplot)

`signoff sim signoff/phaser.toml BENCH --corner tt` runs one bench at one corner while
designing; the block benches `blk_ppf`, `blk_vm_core`, `blk_driver` and
`blk_driver_p1db` run each leaf against stand-ins, and `bias_loop` the vcm regulator's
loop; `signoff sim signoff/driver.toml codes` runs the driver's own rows.

## Tools this project needs

- `signoff`, the project's sign-off tool (on PATH). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list `signoff/pending`, which `make check` prints.
- ngspice (45, one thread a run) with the SKY130 kit under `$PDK_ROOT`, as `signoff`
  finds them.
- Magic with the kit's `sky130A.magicrc`, for `make layout`.
- Icarus Verilog (`iverilog`, `vvp`, SystemVerilog 2012) for the model and the
  controller bench.
- OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys, OpenROAD and KLayout, for
  `make flow` and the controller's timing and DRC bench; `$PYTHON_EXE` with the klayout
  module for that DRC run and for `make layout-png`.
- tclsh 8.6 with tcltest, make and patch. `.ci/run` installs what is missing and checks
  the rest. gnuplot only for `make plots`.

## Layout of the repository

- `cells/` one block a file: `ppf.sp`, `vm_core.sp`, `driver.sp`, `bias.sp`, and the
  wiring-only `phaser_channel.sp`.
- `layout/` the Magic scripts of the drawn core and driver, their shared shape helpers
  (`shapes.tcl`), the finger merge of extracted netlists (`merge_fingers.tcl`) and the
  PNG generator.
- `rtl/` the controller `phaser_ctrl.sv` and its self-checking bench.
- `flow/` the controller's flow configuration and constraints for the kit's sky130hd
  flow.
- `model/` the real-number model `phaser_model.sv`, its sweep, the beam trials, and the
  generated parameters and trim table at tt.
- `benches/` plain ngspice decks (`p1db`, `drvphase`, `wake`, `power`, `strobe`, with Tcl
  posts), the command benches `trim.tcl`, `headroom.tcl`, `model.tcl`, `ctrl.tcl` and
  `ctrl_flow.tcl`, `deck.tcl` (runs a deck whose device probes are look-ups by net, for
  `power`, `strobe` and the driver's block bench), the shared fixture `fixture.inc`,
  `crossed.toml` for `make crossed`, and `blocks/` with the block benches.
- `tcl/` the trim's procedures (`trim.tcl`), the model bench's (`model.tcl`), the netlist
  look-ups that find devices by the nets they join (`netlist.tcl`), the carrier
  demodulation of the posts (`carrier.tcl`), and the plot and record generators.
- `tests/` tcltest cases, their inputs in `tests/cases/`, and the planted faults
  (`faults/*.patch`, each a deliberate test bug that sign-off applies to a copy).
- `signoff/` the configurations `phaser.toml`, `vm_core.toml`, `driver.toml` and
  `crossed.toml`, the locked limits (an unchanged copy) and the pending list.
- `doc/` the datasheet, `design_review.rst` (the review findings with their fixes and
  runs), `design-notes.md` (each design failure met: cause and fix), `controller.md`,
  `records/` (results of the long make targets) and `plots/`.
