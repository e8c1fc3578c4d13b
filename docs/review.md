# Review table

The findings of the plan's design review (DR-1 to DR-13, `design-review.md` beside the
specification) and of its second review (issue 4), each with the test or run that shows
it closed and its status. "Run" names a `signoff` bench or row; its figures are in the
README's results table with the command that made them.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| DR-1 driver stage 1 can't meet its budgets together | R1 about 200 ohm with a shared pole below 12.4 GHz (cells/driver.sp); rows op1db, drv_phase and the trim rows at every corner | @DR1@ |
| DR-2 compression in the wrong blocks | vm_core at gm/Id 8, stage 1 at most 4 mA, stage 2 at most 8.5 mA; bench p1db prints each block's output-referred 1 dB point; row op1db | @DR2@ |
| DR-3 p1db tested a pairing the table never uses | bench p1db runs code 31 at drv 0 and code 15 at drv 7 and prints the lower; row op1db | @DR3@ |
| DR-4 headroom checked only at ss, cold | bench headroom (least Vds - Vdsat at full code and full swing, every saturated device); project row `headroom` at least 50 mV at every corner, 1.62/1.98 V, -20/85 C | @DR4@ |
| DR-5 trim could not tell a stale or wrong-condition record | benches/trim.tcl: `destroy all` before each analysis, read-backs (temper, v(vdd), DAC side currents, sequence number) on every record from the analysis's own operating point, counts checked, canary; tests/trim.test stale-1..3, records-7..11; fault `trim_skip_readback` | @DR5@ |
| DR-6 phases picked at drv 4 but used elsewhere | 128 codes re-measured at their predicted driver codes before the phase pick; tests/trim.test known-1..3 and dr6-1 (per-driver-code phase offset) | @DR6@ |
| DR-7 wake figure could hide overshoot or a slow tail | benches/wake_post.tcl: end of the last cycle outside 0.5 dB / 3 deg, printed only when 800-900 and 900-1000 ns agree and the power-down point held every gate and vcm at vss; en low pulls vcm to vss (cells/bias.sp); fault `wake_slow_bias_pole` must fail row wake | @DR7@ |
| DR-8 bias could not wake in budget | one reference branch per block switched by en (cells/bias.sp), 200 uA on the 4.9 pF stage-2 gate net; row wake at every corner | @DR8@ |
| DR-9 binary 3-bit array can't span 4 dB in 0.6 dB steps | equal-ratio legs with two AND legs (cells/driver.sp); bench drvphase prints range_db, step_max_db, step_min_db | @DR9@ |
| DR-10 driver phase spread set at the vm_core output | stage 1 with cross-coupled neutralising capacitors, unused array current to a dump pair on the load (fixed load current and CM); row drv_phase | @DR10@ |
| DR-11 Tcl accepts garbled numbers | tcl/trim.tcl reads every field against `^(0\|[1-9][0-9]*)$`; tests/trim.test garbled-1..13, records-3; fault `trim_leading_zero` | @DR11@ |
| DR-12 power-down figure could count the reference | iref from its own source in every bench (benches/fixture.inc, benches/trim.tcl); bench power reads I(vdd) only | @DR12@ |
| DR-13 serial port could sample the next bit | controller not built yet (docs/controller.md holds the rule); pending key `ctrl_dr13_test` | not built yet |

## Second review of the plan (issue 4)

| Case | Test or run | Status |
|---|---|---|
| 1. A good frame clears `err`, so a load that lost an entry ends with no error shown. The plan's "sticky until the next good frame" lets the frame after a dropped one hide it; the host sees `err` low after state 63 while one state keeps an old code. This held for the plan as written (architecture section 7). | The rule now in the controller's description (docs/controller.md): `err` stays set until reset or a dedicated clear, whatever frames follow; the controller bench is to load 64 frames with one short frame inside and check `err` high at the end. This differs from architecture section 7's wording and is raised here for the specification's owner. | not built yet; pending key `ctrl_err_sticky` |
