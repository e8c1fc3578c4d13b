# guidebeam_phaser

One channel of a 2.4 GHz phased-array transmitter on SKY130 (1.8 V devices only): an RC
polyphase makes I and Q, a vector modulator of four Gilbert-type pairs fed by
complementary binary I/Q current DACs sets the phase (7-bit code: two quadrant bits and
a 5-bit complementary magnitude), and a two-stage driver with a 3-bit gain array levels
the amplitude; a bias block with power-down feeds them. A Tcl trim measures the channel
and builds a 64-state table (5.625 degree steps, levelled gain) at each process corner.
The specification, its locked limits and the architecture live beside the project (the
specification's owner keeps them); this repository holds the circuits, benches, trim and
sign-off configuration.

```
            vcm                     vbn_dac                    vbn_d1, vbn_d2
             |                         |                             |
 rf_in± -||--+-[ RC-CR ]-[ RC-CR ]-> I±,Q± -> [ 4 Gilbert pairs  ] -> vm± -> [ stage 1 (CSA) ] -> [ stage 2 ] -> rf_out±
  100R   Cac   stage 1    stage 2            [ on shared R load ]          [ R load, 3-bit  ]    [ R load    ]   100R || 200fF
 source  cells/ppf.sp                        [ I/Q steering DAC ]          cells/driver.sp
                                              cells/vm_core.sp
 iref -> cells/bias.sp (power-down by en) -> vbn_dac, vbn_d1, vbn_d2, vcm
 cells/phaser_channel.sp wires the four leaves
```

## Results

First cut, schematic (the vm_core layout is not drawn yet, so the rows that the
specification marks E are judged on the schematic). Each figure is the worst over the
conditions named; `signoff sim` prints every value and writes them to
`build/.../spec/values.csv`. Limits are the specification's (section 6), except the
headroom row, which is the project's own (DR-4).

| Row | Figure (worst) | Limit | Where | Command |
|---|---|---|---|---|
| phase_rms | 1.26 deg (tt 0.82-1.04, ss 0.82-1.08, ff 1.19-1.26); untrimmed 4.95-6.91 deg | <= 2.8 deg | tt, ss, ff; each at 1.62/1.98 V x -20/85 C; worst of 2.40/2.44/2.48 GHz | tt: `signoff sim signoff/phaser.toml trim --corner tt`; every corner: `make check` |
| phase_rms_mismatch | 0.913 deg (30 seeds: 0.775-0.913) | <= 2.8 deg | tt, table rebuilt per seed | same |
| gain_rms | 0.166 dB (tt 0.085-0.132, ss 0.125-0.162, ff 0.139-0.166); untrimmed 0.079-0.264 dB | <= 0.8 dB (stretch 0.4) | as phase_rms | same |
| gain_rms_mismatch | 0.150 dB (30 seeds: 0.090-0.150) | <= 0.8 dB | as phase_rms_mismatch | same |
| s21 (levelled gain) | +7.2 dB (tt 10.7-15.0, ss 12.3-16.2, ff 7.2-14.6) | >= -6 dB (stretch 0) | as phase_rms | same |
| op1db | -6.86 dBm (tt -6.12/-6.27, ss -6.73/-6.86, ff -5.74/-6.47 at -20/85 C) | >= -8 dBm | every corner, -20 and 85 C, lower of the two bounding pairs | `signoff sim signoff/phaser.toml p1db --corner C` (C = tt, ss, ff) |
| drv_phase | 0.88 deg (0.62-0.88); range 3.20-3.32 dB, largest step 0.54 dB, monotonic | <= 4 deg | every corner, -20 and 85 C | `signoff sim signoff/phaser.toml drvphase --corner C` |
| wake | 78.8 ns (tt 61.6/63.6, ss 77.5/78.8, ff 44.8/46.0) | <= 250 ns | every corner, -20 and 85 C | `signoff sim signoff/phaser.toml wake --corner C` |
| power | 28.7 mW (drv 7) | <= 32 mW | tt | `signoff sim signoff/phaser.toml power --corner tt` |
| pd_current | 0.050 uA I(vdd), en low | reported | tt, 85 C | same |
| headroom (project) | 55.6 mV (tt 95.4, ss 55.6, ff 81.8) | >= 50 mV | every corner; 1.62/1.98 V x -20/85 C; drv 7 and drv 0, quiet and full swing | `signoff sim signoff/phaser.toml headroom --corner C` |
| model_agreement, ctrl_bench, ctrl_setup_slack, ctrl_hold_slack, ctrl_drc | not built yet | | | listed in `signoff/pending` |

`make check` runs every row at every corner and the four planted faults (all caught);
its table is `build/signoff/phaser/spec/table.md`. The per-state table of a run (phase
and gain error of each of the 64 states, untrimmed beside trimmed) is written by the
trim bench to `results.md` in its run folder; `make trim` prints it.

## Commands

    make trim     # build the 64-state table at tt and apply it at the four supply and
                  # temperature extremes; prints the results, untrimmed beside trimmed
    make check    # the test command (CI runs it): make test, then
                  # signoff run signoff/phaser.toml, then prints signoff/pending

`make test` runs the trim's tcltest cases alone. `signoff sim signoff/phaser.toml
BENCH --corner tt` runs one bench at one corner while designing; the block benches
`blk_ppf`, `blk_vm_core`, `blk_driver` and `blk_driver_p1db` run each leaf against
stand-ins.

## Tools this project needs

- `signoff`, the project's sign-off tool (on PATH). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list `signoff/pending`, which `make check` prints: this first cut ends
  OPEN, not signed off.
- ngspice (45, one thread a run) with the SKY130 kit under `$PDK_ROOT`, as `signoff`
  finds them.
- tclsh 8.6 with tcltest, make and patch. `.ci/run` installs what is missing.

## Layout of the repository

- `cells/` one block a file: `ppf.sp`, `vm_core.sp`, `driver.sp`, `bias.sp`, and the
  wiring-only `phaser_channel.sp`.
- `benches/` plain ngspice decks (`p1db`, `drvphase`, `wake`, `power`, `headroom`, with
  Tcl posts), the trim bench `trim.tcl`, the shared fixture `fixture.inc`, and
  `blocks/` with the block benches.
- `tcl/` the trim's procedures (`trim.tcl`) and the carrier demodulation of the posts
  (`carrier.tcl`).
- `tests/` tcltest cases of the trim and the planted faults (`faults/*.patch`, each a
  deliberate test bug that sign-off applies to a copy).
- `signoff/` the configuration `phaser.toml`, the locked limits (an unchanged copy) and
  the pending list.
- `docs/` `review.md` (the review findings with their tests and runs), `design-notes.md`
  (each design failure met: cause and fix), `controller.md` (rules for the controller
  that is still to be built).
