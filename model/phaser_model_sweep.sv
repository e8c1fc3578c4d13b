// Sweep of the channel model: every vector code at every driver code and frequency.
module phaser_model_sweep;

  logic [6:0] vm;
  logic [2:0] drv;
  real freq_ghz;
  real gain_db, phase_deg;
  real grid [0:2] = '{2.40, 2.44, 2.48};
  int count = 0;

  phaser_model dut (.vm(vm), .drv(drv), .freq_ghz(freq_ghz), .gain_db(gain_db), .phase_deg(phase_deg));

  // one line a point: `rec code drv k gain_db phase_deg`
  initial begin
    #1;
    for (int k = 0; k < 3; k++)
      for (int d = 0; d < 8; d++)
        for (int c = 0; c < 128; c++) begin
          vm = c;
          drv = d;
          freq_ghz = grid[k];
          #1;
          $display("rec %0d %0d %0d %.9f %.9f", c, d, k, gain_db, phase_deg);
          count++;
        end
    $display("sweep points %0d", count);
    $finish;
  end

endmodule
