# phaser_ctrl

`rtl/phaser_ctrl.sv` holds the 64-state table of one channel and applies one entry on a
strobe. It runs from a 50 MHz clock and is loaded over a three-wire serial port.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous reset, active low |
| sclk | in | serial clock, at most clk/4, any phase against clk |
| sdi | in | serial data, taken on rising sclk |
| cs_n | in | frame select, active low |
| strobe | in | one clk cycle: load the entry of `state` into the outputs |
| state[5:0] | in | the phase state to apply |
| err_clr | in | clears `err` |
| vm[6:0] | out | vector code to the channel |
| drv[2:0] | out | driver code to the channel |
| err | out | a frame was dropped since reset or the last `err_clr` |

## Serial port

A frame is 16 bits, MSB first: `{addr[5:0], drv[2:0], vm[6:0]}`. The frame is written
into table entry `addr` when cs_n rises after exactly 16 rising sclk edges. Any other
count (a short frame, a long one, or none) drops the frame, keeps the table as it was,
and sets `err`. The bit counter stops at 17, so a very long frame cannot wrap round to a
legal count.

sclk, sdi and cs_n pass through the same two-flop synchroniser, and a bit is taken at
the synchronised rising edge of sclk from the synchronised sdi. Taking sdi raw at that
edge would read it two clk cycles late, which at sclk = clk/4 is already the next bit.

## Error flag

`err` is sticky. A dropped frame sets it, and only reset or `err_clr` clears it; a later
good frame does not. A table load that lost an entry therefore still shows the error at
its end. A dropped frame in the same cycle as `err_clr` wins, so no error is lost.

## Strobe

A one-cycle `strobe` loads `{drv, vm}` of entry `state` into one 10-bit register, so
vm and drv change on the same clk edge. After reset the table, the outputs and `err` are
0.

## Verification

`benches/ctrl.tcl` runs the self-checking bench `rtl/phaser_ctrl_tb.sv` in Icarus on the
RTL and on the flow's final netlist (`6_final.v` with the kit's cell models), with the
channel model (`model/phaser_model.sv`) on the outputs. It checks:

- no unknown output during or after reset, and at every clock edge after it;
- a 64-frame load in both orders of a pattern whose neighbouring entries differ, each
  state strobed and its codes checked, with vm and drv changing together;
- the model's trimmed table (`model/table_tt.txt`) loaded and strobed state by state,
  each state's phase from the model within 2.8125 deg (half a step) of state 0 plus
  i x 5.625 deg at 2.44 GHz (0.835 deg RMS, 1.358 deg worst);
- a full load with a 15-bit frame for state 37 inside: `err` high at the end and entry
  37 unchanged; then `err_clr`, frames of 17, 48, 1 and 0 bits, and a second reset;
- sclk at clk/4 with a random phase against clk for every frame (fixed seed).

The bench gives 0 failures of 801 checks on each of the RTL and the netlist (`make
check`). The planted fault `ctrl_good_frame_clears_err` (a good frame clears `err`)
fails 2 checks of the RTL run. Its check does not rebuild the flow, so there the netlist
run is of the unpatched RTL; with the flow rebuilt from the patched RTL the netlist run
failed the same 2 checks.

## Flow

`make flow` takes the controller through the kit's stock OpenROAD-flow-scripts for
sky130hd (`flow/config.mk`, `flow/constraint.sdc`): a 50 MHz clock with 0.25 ns of setup
uncertainty, the serial pins as a false path (they are synchronised), CORNERS = slow
fast with the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a 0.1 ns hold margin and 30 %
utilisation. `benches/ctrl_flow.tcl` times the final database with its parasitics at
both corners with a 5 % derate and counts the DRC errors of the router's final report,
of the kit's KLayout deck on the final GDS and of the antenna check.

| Figure | Value |
|---|---|
| Setup slack, worst of slow and fast | 10.27 ns |
| Hold slack, worst of slow and fast | 0.194 ns (fast) |
| DRC errors (router, KLayout, antenna) | 0, 0, 0 |
| Slew and capacitance violations | 0 |

The table is 640 flops with reset and their enable muxes, which set the flow's run time
(about 8 min on a loaded machine; pin access and detailed routing dominate). No LVS of
the controller's layout was run: the flow's own LVS step fails as installed on sky130hd.
