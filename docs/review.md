# Review table

The findings of the plan's design review (DR-1 to DR-13, `design-review.md` beside the
specification) and of its second review (issue 4), each with the test or run that shows
it closed and its status. "Run" names a `signoff` bench or row; its figures are in the
README's results table with the command that made them.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| DR-1 driver stage 1 can't meet its budgets together | R1 about 200 ohm with a shared pole below 12.4 GHz (cells/driver.sp); rows op1db, drv_phase and the trim rows at every corner | met on the schematic: op1db -6.86 dBm worst and drv_phase 0.88 deg worst at every corner; trim rows met at tt, ss and ff (`make check`) |
| DR-2 compression in the wrong blocks | vm_core at gm/Id 8, stage 1 at most 4 mA, stage 2 at most 8.5 mA; bench p1db prints each block's output-referred 1 dB point; row op1db | channel row met (-6.86 dBm worst); block budget open: stage 2 compresses at -3.4 to -5.3 dBm and stage 1 at drv 0 at -2.3 to -4.2 dBm output-referred, against -1 dBm each (docs/design-notes.md) |
| DR-3 p1db tested a pairing the table never uses | bench p1db runs code 31 at drv 0 and code 15 at drv 7 and prints the lower; row op1db | closed: the bench runs both pairs; pair A (code 31, drv 0) is the lower at every corner |
| DR-4 headroom checked only at ss, cold | bench headroom (least Vds - Vdsat at full code and full swing, every saturated device); project row `headroom` at least 50 mV at every corner, 1.62/1.98 V, -20/85 C | met: 55.6 mV worst (ss, 1.98 V, 85 C, stage-2 pair at full swing); the quiet state and drv 0 are included |
| DR-5 trim could not tell a stale or wrong-condition record | benches/trim.tcl: `destroy all` before each analysis, read-backs (temper, v(vdd), DAC side currents, sequence number) on every record from the analysis's own operating point, counts checked, canary; tests/trim.test stale-1..3, records-7..11; fault `trim_skip_readback` | closed: tests pass; the fault is caught by `make test` (`make check`, faults); the canary held in every trim run of `make check` |
| DR-6 phases picked at drv 4 but used elsewhere | 128 codes re-measured at their predicted driver codes before the phase pick; tests/trim.test known-1..3 and dr6-1 (per-driver-code phase offset) | closed: known-answer and dr6-1 tests pass (picking at drv 4 changes 48 of 64 states in the synthetic case) |
| DR-7 wake figure could hide overshoot or a slow tail | benches/wake_post.tcl: end of the last cycle outside 0.5 dB / 3 deg, printed only when 800-900 and 900-1000 ns agree and the power-down point held every gate and vcm at vss; en low pulls vcm to vss (cells/bias.sp); fault `wake_slow_bias_pole` must fail row wake | closed: wake met at every corner (78.8 ns worst); the planted slow pole fails the wake row (`make check`, faults 4 of 4 caught); at tt it left the 800-900 and 900-1000 ns windows 1.3-1.9 dB apart, so no figure is printed (one `signoff sim` run on a patched copy of an earlier bias) |
| DR-8 bias could not wake in budget | one reference branch per block switched by en (cells/bias.sp), 200 uA on the stage-2 gate net (several pF); row wake at every corner | met: wake 44.8-78.8 ns over the corners (design line 100 ns at tt, 200 ns every corner) |
| DR-9 binary 3-bit array can't span 4 dB in 0.6 dB steps | equal-ratio legs with two AND legs (cells/driver.sp); bench drvphase prints range_db, step_max_db, step_min_db | met: range 3.20-3.32 dB (at least 3 dB and vm_core span 0.53 dB + 1 dB), steps 0.40-0.54 dB, monotonic at every corner |
| DR-10 driver phase spread set at the vm_core output | stage 1 with cross-coupled neutralising capacitors, unused array current to a dump pair on the load (fixed load current and CM); row drv_phase | met: spread 0.62-0.88 deg at every corner; stage-1 input capacitance changes 1.4 fF a side (block bench blk_driver) |
| DR-11 Tcl accepts garbled numbers | tcl/trim.tcl reads every field against `^(0\|[1-9][0-9]*)$`; tests/trim.test garbled-1..13, records-3; fault `trim_leading_zero` | closed: tests pass; the fault is caught by `make test` |
| DR-12 power-down figure could count the reference | iref from its own source in every bench (benches/fixture.inc, benches/trim.tcl); bench power reads I(vdd) only | closed: pd_current 0.050 uA at tt, 85 C, I(vdd) only |
| DR-13 serial port could sample the next bit | controller not built yet (docs/controller.md holds the rule); pending key `ctrl_dr13_test` | not built yet |

## Second review of the plan (issue 4)

| Case | Test or run | Status |
|---|---|---|
| 1. A good frame clears `err`, so a load that lost an entry ends with no error shown. The plan's "sticky until the next good frame" lets the frame after a dropped one hide it; the host sees `err` low after state 63 while one state keeps an old code. This held for the plan as written (architecture section 7). | The rule now in the controller's description (docs/controller.md): `err` stays set until reset or a dedicated clear, whatever frames follow; the controller bench is to load 64 frames with one short frame inside and check `err` high at the end. This differs from architecture section 7's wording and is raised here for the specification's owner. | not built yet; pending key `ctrl_err_sticky` |
