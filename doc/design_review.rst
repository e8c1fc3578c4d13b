Design review
=============

The plan was reviewed before any circuit was drawn, the first schematic channel was
reviewed again once it ran, and the specified channel and the plan for drawing the rest
were reviewed once every row was met. Each finding below has its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Severity
is *high* where a binding row would fail or a result could be wrong without notice,
*medium* where a budget or a check was short, *low* where only a report was incomplete.
The runs are ``signoff`` benches and rows of ``signoff/phaser.toml`` (phaser),
``signoff/vm_core.toml`` (vm_core) and ``signoff/crossed.toml`` (crossed); ``make check``
runs them all, and the README gives their figures.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Stage 1 of the driver could not meet its budgets together: with every internal pole above 12.4 GHz, R1 was held to 65-140 ohm, giving S21 near -0.2 dB and op1db of -10 to -16 dBm at tt.
     - high
     - The blanket pole rule was dropped; a pole shared by every code may sit at 4-9 GHz because it cancels in phase error. R1 is 200 ohm.
     - Rows op1db, drv_phase and the trim rows at every corner (phaser).
   * - DR-2
     - Compression sat in the wrong blocks: vm_core at gm/Id 12 and stage 1 both near -6 dBm, so the channel cascaded to about -9.3 dBm, and the power sub-budgets summed over their line.
     - high
     - vm_core at gm/Id 8 with a 0.395 V load drop, stage 1 at most 4 mA, stage 2 at most 8.5 mA; 29 mW design line. Stage 2 still compresses at -5.0 to -3.6 dBm output-referred against its -1 dBm block line, which the channel row absorbs.
     - Bench p1db prints each block's output-referred 1 dB point; row op1db (phaser).
   * - DR-3
     - The p1db bench ran a pairing that the table never uses (codes 31 and 15 at drv 7), while strong states level at low driver codes.
     - high
     - The bench runs the bounding pairs, code 31 at drv 0 and code 15 at drv 7, and prints the lower.
     - Row op1db at every corner and both supplies (phaser).
   * - DR-4
     - Headroom was checked only at ss, cold; the stacks are worst at ss, 1.62 V, 85 C and the DC-coupled interstages at ff, 85 C.
     - high
     - A headroom bench gives the least Vds - Vdsat of every device meant to be saturated, quiet and at full swing, at drv 7 and drv 0.
     - Project row headroom at every corner, 1.62/1.98 V, -20/85 C (phaser).
   * - DR-5
     - The trim bench could not tell a stale or wrong-condition record from a real one: an alter, a .temp or a failed ac that leaves the previous plot would print the build condition's figure.
     - high
     - Every record carries read-backs from its own analysis (sequence number, temper, v(vdd), both DAC side currents), plots are destroyed before each analysis, counts are checked, and a canary re-applies the table at the build condition.
     - tests/trim.test stale-1 to stale-3 and records-1 to records-12; fault trim_skip_readback; the canary in every trim run.
   * - DR-6
     - Phases were picked at drv 4 but used at other driver codes, so each state's driver phase offset went straight into its error.
     - medium
     - Every code is measured again at its predicted levelling driver code before the phase pick.
     - tests/trim.test known-1 to known-3 and dr6-1, whose synthetic channel has a phase offset per driver code.
   * - DR-7
     - The wake figure could hide overshoot or a slow tail (first entry into the window), and a floating vcm left the power-down state undefined.
     - high
     - t_wake is the end of the last demodulated cycle outside 0.5 dB and 3 deg, printed only when the last two 100 ns windows agree and the power-down point held every gate and vcm at vss; en low pulls vcm to vss.
     - Row wake at every corner and both supplies; fault wake_slow_bias_pole (phaser).
   * - DR-8
     - The bias could not wake in budget: 5.7 pF of mirror gates charged from one 50 uA diode gave 150-190 ns at tt.
     - high
     - One reference branch per block, switched by en, with 200 uA on the stage-2 gate net.
     - Row wake at every corner and both supplies (phaser).
   * - DR-9
     - A binary 3-bit array could not span 4 dB in steps of 0.6 dB or less.
     - medium
     - Superseded by R-2: the range now fits what the tables use (1.3-1.5 dB), which plain binary legs reach in steps of 0.18-0.24 dB.
     - Bench drvphase prints range_db, step_max_db and step_min_db (phaser).
   * - DR-10
     - The driver phase spread was set at the vm_core output, where stage 1's Miller and gate capacitance change by about 21 fF across codes.
     - medium
     - Stage 1 in strong inversion with cross-coupled neutralising capacitors; unused array current goes through a dump pair into both loads.
     - Row drv_phase at every corner and both supplies (phaser); block bench blk_driver prints the input capacitance change.
   * - DR-11
     - Tcl accepts garbled numbers: `031` reads as octal and `0x1f` as hex, so a garbled table line passes.
     - high
     - Every table field must match ^(0|[1-9][0-9]*)$; measurement numbers must be plain decimals and finite.
     - tests/trim.test garbled-1 to garbled-13 and records-3, on the cases in tests/cases/tables; fault trim_leading_zero.
   * - DR-12
     - The power-down figure could count the reference when iref is sourced from vdd.
     - low
     - iref comes from its own source in every bench; the figure is I(vdd) only, and the reference current is printed beside it (R-4).
     - Bench power (phaser).
   * - DR-13
     - The serial port could sample the next bit: sdi taken raw at a synchronised sclk edge is two clock cycles late at sclk = clk/4.
     - high
     - sclk, sdi and cs_n pass the same two-flop synchroniser (doc/controller.md).
     - Bench ctrl: sclk at clk/4 with a random phase against clk for every frame (fixed seed), on the RTL and the flow's netlist; row ctrl_bench (phaser). A hand-made variant that took sdi raw at the synchronised edge failed the bench's code checks.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A good frame clears err, so a table load that lost an entry ends with err low while one state keeps an old code. This held for the plan as written.
     - high
     - err stays set until reset or err_clr, whatever frames follow (doc/controller.md).
     - Bench ctrl loads 64 frames with a 15-bit frame for state 37 inside and checks err high at the end and entry 37 unchanged, on the RTL and the flow's netlist; the planted fault ctrl_good_frame_clears_err (a good frame clears err) fails row ctrl_bench (phaser).
   * - 2
     - Unused array current joined above the stage-1 load resistors would let the stage-1 output common mode rise about 160 mV at drv 0 and push stage 2 towards triode; the headroom bench ran only at full code.
     - high
     - Already handled in the first cut: the dump pair takes every unused leg and splits it into the two stage-1 outputs below the loads, so each load carries half of the whole array current at every code; the headroom bench runs drv 0 as well as drv 7.
     - Bench headroom prints s1_cm_shift_mv, the stage-1 output common mode at drv 0 less that at drv 7 (-4.5 to -1.0 mV over the 12 conditions), and the headroom row includes drv 0 (phaser).

Review of the first schematic channel
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - Output compression missed at ff, 1.62 V, 85 C: -8.07 dBm (stage 1 alone -5.6 dBm, stage 2 -5.0 dBm); the row had never run ff at 1.62 V.
     - high
     - See R-2: drv 0 keeps 74 % of the drv-7 stage-1 current; the stage-2 pair is 80 um for headroom.
     - Row op1db at 12 conditions on the extracted core: -6.89 dBm at worst (ff, 1.62 V, 85 C), -4.28 dBm at best (phaser).
   * - R-2
     - Most of the 3.2 dB driver range was never used (tables chose drv 5-7), yet drv 0 at half the stage-1 current set op1db.
     - high
     - Stage-1 tail of 122 units with binary legs of 6, 12 and 24 units: 1.3-1.5 dB in steps of at most 0.24 dB, monotonic. The bounding pair stays code 31 at drv 0.
     - Bench drvphase (range, steps) and row drv_phase; the trim's results.md counts the states at each driver code; row op1db (phaser).
   * - R-3
     - vcm was driven through about 5.9 kohm: a 31-38 ns time constant, with the DAC tail nodes in triode until about 100 ns after en.
     - medium
     - A vcm regulator (sense copy of the pair, gain stage, 10:1 PMOS output): generator 392-602 ohm, network time constant 6.3-11.2 ns.
     - Bench wake prints vcm_settle_ns beside t_wake_ns (22.3-37.5 ns over the 12 conditions, with t_wake 26.3-34.1 ns); project row vcm_loop_pm holds the loop's phase margin at 45 deg or more (phaser).
   * - R-4
     - The power-down figure left out the 50 uA reference that still flows.
     - low
     - The power bench prints i_ref_off_ua beside i_off_ua, and the README gives both.
     - Bench power (phaser).
   * - R-5
     - Power and bias currents followed the supply: about 9 % more reference current from 1.62 to 1.98 V and 33.7 mW at tt, 1.98 V.
     - medium
     - Reference mirrors at l=0.8 and a 50 uA master from an l=2 iref diode: each reference within -2.6/+2.1 % over the supply range. Active power at 1.98 V is still 32.0 mW at tt and 27 C (32.3 mW at 85 C) (reported, not binding), since power goes with vdd.
     - Bench power prints each reference and the active power at 1.62 and 1.98 V (phaser, tt).
   * - R-6
     - The trim's DAC read-backs and the headroom bench named vm_core devices, which signoff renumbers in an extracted netlist.
     - high
     - Both benches find vm_core's devices by the nets they join (nets keep their schematic names), sum each sign-switch finger's channel current, and take each finger's vds along its own drain.
     - Trim and headroom on the extracted core at every corner (phaser); the trim's read-back checks are unchanged.

Crossed corners
---------------

Each block's shortest bench was run once outside the check at the crossings that the
specification's ranges allow: slow transistors with low-R, low-C passives, fast
transistors with high-R, high-C passives, and the skewed sf and fs corners, each at
1.62/1.98 V and -20/85 C, beside the locked corners (``make crossed``; record in
``doc/records/crossed.md``). The locked corners stay as they are. The headroom and the
vcm loop are now rows at those corners in ``signoff/crossed.toml``, which ``make check``
runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X-1
     - The vcm regulator's sense device left saturation with fast transistors and high-R resistors at 85 C, 1.98 V (headroom -59 mV; the loop's gain fell to 7.4 dB from 24-39 dB), and kept 22 mV at sf, 85 C, 1.98 V. Its source followed the tail-stack resistor up while the gain stage's Vgs, which holds its drain, fell.
     - medium
     - The tail stand-in is a triode nfet gated by vcm (R-8), and the sense device's narrow fingers lower its source: 65.1 mV at the first condition and 62.4 mV at the second. Three earlier attempts on the resistor stand-in (a longer gain stage, a wider diode load, a larger standing current) each cost vcm settling or the output device's headroom; design notes.
     - Project rows headroom_crossed and vcm_loop_pm_crossed at ss with low R and C, ff with high R and C, sf and fs, each at 1.62/1.98 V and -20/85 C (``signoff/crossed.toml``, run by ``make check``).
   * - X-2
     - The DAC unit sources kept 8.5 mV above Vdsat with slow transistors and low-R resistors at 85 C, 1.62 V: the tail voltage followed the resistor corner (about 13 %, 160 mV) inside a window of about 130 mV at 1.62 V.
     - medium
     - As X-1, the same reference: 89.9 mV there.
     - Row headroom_crossed (crossed).
   * - X-3
     - The stage-2 pair kept 49.3 mV with fast transistors and high-R resistors at -20 C, 1.98 V; with vcm following the transistors (about 233 mV lower there) the larger swing leaves 43.7 mV.
     - low
     - The stage-2 loads are 137 ohm instead of 142 ohm, which lifts the drain without moving the gate or the tail: 60.5 mV there, for 0.07 dB of op1db at ff, 1.62 V, 85 C (-6.93 dBm).
     - Row headroom_crossed (crossed).

Review of the specified channel
-------------------------------

With every row met, the landed netlists, benches and layout script were read again and
single benches were run at single corners. The locked corners stay as they are.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-7
     - A code change stopped the DAC current. At ss, 1.62 V, 85 C, a = 16, drv 7, with vm6 and vm5 falling through the fixture's 1 kohm, each sign pair took its true gate from the pin and its complement from a minimum inverter, so the pair broke before it made: the DAC total fell to 5.0 % of its settled value, vm_core's output common mode rose to vdd, and the carrier settled 2.05 ns after the edge (1.23 ns at tt). a = 16 -> 15 kept 36 % of the current.
     - high
     - Both gates of every sign and code switch pair are driven from a local driver in vm_core: the complement rises straight from the pin through a 4 um pfet and falls only through a 9.5 kohm res_high_po into the first stage, and the true gate follows that stage one inverter later, so each gate rises before the other falls. The pin sees 5 um of gate. Statically every switch gate sits at a rail. The DAC total now keeps 0.980-0.988 of its settled value, and the carrier settles in 1.23-1.64 ns.
     - Bench strobe (a flip of both sign bits and a = 15 <-> 16, both directions, codes through 1 kohm with 100 ps source edges); project rows strobe_dac_current (at least 0.8 of the settled DAC current) and strobe_settle (at most 3 ns) at every corner, 1.62/1.98 V, -20/85 C (phaser); tests/strobe_post.test.
   * - R-8
     - Headroom held only without mismatch: at ss, 1.62 V, 85 C the vcm regulator's output device kept 35.5 mV on one of 12 seeds, and 4 of 12 seeds fell under 50 mV, because vcm carries the regulator's mismatch (sigma about 14 mV) inside a window of about 130 mV.
     - high
     - The regulator's tail stand-in is an nfet in triode with its gate on vcm, in place of the res_high_po, so the tail follows the transistors and vcm is centred in its window at ss, 1.62 V, 85 C; the stand-in is l=2.8 for matching. vcm's sigma is about 10 mV. On 12 seeds the least margin is 63.2 mV, set by the driver's tail devices, and the output device keeps about 90 mV or more.
     - Project row headroom_mismatch: headroom on 12 fixed mismatch seeds at ss, 1.62 V, 85 C (phaser).
   * - R-9
     - Three capacitors could not be drawn as netlisted: the driver's 5 pF tail bypass (50 um a side) and the ppf's 2 pF coupling caps (31.2 um), where the kit's Magic generator stops at 30 um and the KLayout deck refuses a plate over 40 um.
     - medium
     - The tail bypass is three 28.8 um units with the bottom plate on vss; each coupling cap is two 22 um units with the bottom plate on the pin, where the source's 50 ohm drives its parasitic. The schematic capacitance is unchanged within 0.2 %.
     - p1db at ff, 1.62 V, 85 C (-6.892 dBm, -6.893 before), wake at ss, 1.62 V, 85 C (34.1 ns, as before), blk_ppf at tt (quadrature 0.236 deg), and trim, model, power and headroom at tt unchanged; every row in the check (phaser).

Review of the plan for the drawn channel
----------------------------------------

Before the other three leaves are drawn, the plan for them was read against the landed
cells, benches and layout script, and its cases were worked by hand. Parts of these
findings belong to later work; they say "not built yet" there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P-1
     - Supply drops between blocks move the mirrors and no simulation sees them: the 8.4 mA stage-2 tail in the driver mirrors a diode in the bias, and 60 um of met1 trunk at the current-density limit drops about 20 mV, 13-16 % of the tail.
     - high
     - Bias goes between blocks as current, each reference diode beside its copies. XRDAC sits in vm_core in a site of the unit array's centre row. The driver holds its own references: XRD1 in the row of the stage-1 array and XRD2 (one finger, in place of XRD2A/B) at the centre of the stage-2 tail's row, fed 150 and 300 uA by the bias. In the drawn driver XRD1's source is within 0.06 mV of its copies', XRD2's within 1.1 mV, and every load within 3.6 mV of its supply pin (hand model of each trunk at the kit's sheet and via resistances; table in the design notes). The bias's and the channel's trunks come with their layouts (not built yet).
     - LVS of vm_core with XRDAC inside (vm_core) and of the driver with XRD1 and XRD2 inside (``signoff/driver.toml``); the driver's trunk table in the design notes. The bias's and the channel's trunks: not built yet.
   * - P-2
     - The plan's own changes broke the benches' device look-ups: the trim and model benches found the sign switches by their gate nets, which the new switch drivers change, and the power bench and the driver's block bench named devices that a drawn block renumbers.
     - high
     - Every look-up goes by the nets a device joins between its channel terminals: the sign switches by tip, tin, tqp, tqn to si and sq; headroom by gate and channel nets in whichever leaf holds the device; power, strobe and blk_driver through ``benches/deck.tcl``, which expands net look-ups in a deck.
     - tests/netlist.test (any-gate look-ups, deck look-ups, garbled and missing look-ups); trim, model, power and headroom at tt gave the same figures before and after the look-up change, the capacitor units and the driver change.
   * - P-3
     - The assembled channel cannot pass LVS with route estimates in its schematic, and a code-31 row cannot see I/Q asymmetry of the routes.
     - medium
     - Once assembled, ``cells/phaser_channel.sp`` is wiring only and the channel is listed as one cell with its layout.
     - Not built yet (the assembled channel).
   * - P-4
     - The computing budget does not hold as planned: a driver drawn finger by finger gives at least 432 MOSFET instances and about 223 core-minutes before any new row, and a crossed-corner configuration that includes ``phaser.toml`` reruns every row at seven corners.
     - high
     - Device budgets per leaf (vm_core 180, driver 120, bias 40), mirrors at their references' finger width, and ``signoff/crossed.toml`` with its own library and only the headroom and vcm loop rows. The driver's mirrors are in one wide finger each (24/0.5 array units, 48/0.35 stage-2 tail fingers, each reference one such finger), its pairs in 7.25 and 7.3 um fingers. The trim solves each point from nodesets of its sign quadrant (34.6 to 21.4 Newton iterations a point at tt). The channel's configurations simulate each drawn leaf with its parallel fingers merged into one device (``make extract``; vm_core 179 fingers into 58 devices, the driver 119 into 27), which signoff matches against the schematic.
     - vm_core extracts to 179 MOSFETs and the driver to 119 (``signoff/driver.toml``); tests/merge.test; the whole check's time and CPU are in the README. The bias's count: not built yet.
   * - P-5
     - The drawn vm_core already exceeded the current-density limit: one met1 strip 1.0 um wide carried the whole DAC current, 2.9-3.0 mA, against 2.8 mA/um.
     - medium
     - The vdd strip is 1.4 um of met1, 2.2 mA/um with the drivers' mean current; the drop over its first 16 um is about 4 mV (hand estimate).
     - vm_core layout script; DRC and LVS (vm_core). Signoff does not check current density.
