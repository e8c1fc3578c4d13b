# phaser_ctrl: the controller, as it is to be built

Not built yet: `rtl/phaser_ctrl.sv`, its bench and its flow are listed in
`signoff/pending` (keys `ctrl_rtl`, `ctrl_flow`). This page holds the rules that the
controller must keep when it is written; architecture section 7 gives the rest.

- Clock `clk` 50 MHz, reset `rst_n`. Serial port `sclk` (at most clk/4), `sdi`, `cs_n`:
  all three pass the same two-flop synchroniser, so a bit is sampled with its own clock
  edge, never the next bit (DR-13).
- A frame is 16 bits, MSB first: `{addr[5:0], drv[2:0], vm[6:0]}`. It is written into
  the 64-entry table when `cs_n` rises after exactly 16 bits; any other count drops the
  frame and keeps the table.
- `err` is sticky: a dropped frame sets it, and it stays set until reset (or a dedicated
  clear input, `err_clr`), whatever frames follow. A later good frame does not clear it,
  so a table load that lost any entry still shows the error at its end (second review,
  case 1; see doc/design_review.rst). The controller bench checks exactly this: a short frame
  for one state inside a full 64-entry load leaves `err` high after the last good frame.
- `strobe` (synchronous, one cycle) with `state[5:0]` loads one 10-bit output register,
  so `vm[6:0]` and `drv[2:0]` change on the same clock edge.
