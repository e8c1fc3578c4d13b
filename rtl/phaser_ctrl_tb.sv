// Self-checking testbench of phaser_ctrl with the channel model on its outputs.
`timescale 1ns / 1ps

module phaser_ctrl_tb;

    localparam real ClkPeriod = 20.0;           // 50 MHz
    localparam real SclkHalf = 2.0 * ClkPeriod; // sclk = clk/4, the fastest allowed
    localparam real StepDeg = 5.625;
    localparam real FreqGhz = 2.44;             // the trim's build frequency
    localparam int  MaxReports = 20;

    // per state, half a step; the codes themselves are compared exactly
    real phase_tol_deg = 2.8125;
    int  seed = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       strobe = 1'b0;
    logic [5:0] state = '0;
    logic       err_clr = 1'b0;
    wire  [6:0] vm;
    wire  [2:0] drv;
    wire        err;
    real        gain_db, phase_deg;

    phaser_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .cs_n(cs_n),
        .strobe(strobe), .state(state), .err_clr(err_clr),
        .vm(vm), .drv(drv), .err(err)
    );

    phaser_model model (
        .vm(vm), .drv(drv), .freq_ghz(FreqGhz), .gain_db(gain_db), .phase_deg(phase_deg)
    );

    always #(ClkPeriod / 2.0) clk = !clk;

    // CHECK COUNT
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MaxReports) $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // TABLES
    logic [9:0] trim_table [64];    // {drv, vm}, from the model's trimmed table
    logic [9:0] pattern [64];       // every entry differs from its neighbours in vm and drv
    logic [9:0] expect_table [64];  // what the controller should hold now

    // UNKNOWN OUTPUTS
    // Icarus gives $isunknown of a concatenation as 1, so it is taken of a variable.
    function automatic bit unknown(input logic [10:0] outputs);
        return $isunknown(outputs);
    endfunction

    // From the first reset on, every output is sampled at every falling clk edge.
    bit reset_seen = 0;
    int unknown_cycles = 0;

    always @(negedge clk) begin
        if (reset_seen && unknown({vm, drv, err})) begin
            unknown_cycles++;
            if (unknown_cycles <= MaxReports)
                $display("unknown output at %0t: vm %b drv %b err %b", $time, vm, drv, err);
        end
    end

    // SAME EDGE
    realtime vm_moved, drv_moved;
    always @(vm) vm_moved = $realtime;
    always @(drv) drv_moved = $realtime;

    // SERIAL PORT
    // Each frame starts at a random phase against clk; bits change on the falling sclk
    // edge and are taken on the rising one.
    task automatic send_bits(input logic [63:0] bits, input int count);
        int offset_ps;
        offset_ps = $unsigned($random(seed)) % 20000;
        #(offset_ps / 1000.0);
        cs_n = 1'b0;
        for (int k = count - 1; k >= 0; k--) begin
            sdi = bits[k];
            #(SclkHalf) sclk = 1'b1;
            #(SclkHalf) sclk = 1'b0;
        end
        #(SclkHalf) cs_n = 1'b1;
        sdi = 1'b0;
        #(2.0 * SclkHalf);
    endtask

    task automatic send_entry(input int addr, input logic [9:0] entry);
        send_bits({48'b0, 6'(addr), entry}, 16);
    endtask

    task automatic settle();
        repeat (6) @(negedge clk);
    endtask

    // STROBE
    // Drives state and strobe for one cycle, then checks both codes at the next falling
    // edge and that they moved together.
    task automatic apply_state(input int s, input string what);
        logic [9:0] previous, want;
        @(negedge clk);
        previous = {drv, vm};
        want = expect_table[s];
        state = 6'(s);
        strobe = 1'b1;
        @(negedge clk);
        strobe = 1'b0;
        check({drv, vm} === want,
            $sformatf("%s: state %0d gives drv %0d vm %0d, want drv %0d vm %0d",
                what, s, drv, vm, want[9:7], want[6:0]));
        if (want[9:7] != previous[9:7] && want[6:0] != previous[6:0])
            check(vm_moved == drv_moved,
                $sformatf("%s: state %0d moved vm at %0t and drv at %0t", what, s, vm_moved, drv_moved));
    endtask

    task automatic apply_all(input string what);
        for (int s = 0; s < 64; s++) apply_state(s, what);
    endtask

    // one frame a state from the pattern or the trimmed table; short_state gets 15 bits
    task automatic load_table(input bit trimmed, input int short_state);
        logic [9:0] entry;
        for (int s = 0; s < 64; s++) begin
            entry = trimmed ? trim_table[s] : pattern[s];
            if (s == short_state) begin
                send_bits({48'b0, 6'(s), entry} >> 1, 15);
                settle();
                check(err === 1'b1, $sformatf("15-bit frame for state %0d leaves err %b", s, err));
            end else begin
                send_entry(s, entry);
                expect_table[s] = entry;
            end
        end
        settle();
    endtask

    task automatic pulse_err_clr();
        @(negedge clk) err_clr = 1'b1;
        @(negedge clk) err_clr = 1'b0;
    endtask

    // PHASE
    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real wrap(input real x);
        real y;
        y = x - 360.0 * $floor(x / 360.0);
        if (y > 180.0) y = y - 360.0;
        return y;
    endfunction

    task automatic check_phases();
        real phase0, error_deg, worst, sum_sq;
        worst = 0.0;
        sum_sq = 0.0;
        for (int s = 0; s < 64; s++) begin
            apply_state(s, "trimmed table");
            #1;
            if (s == 0) phase0 = phase_deg;
            error_deg = wrap(phase_deg - phase0 - s * StepDeg);
            sum_sq = sum_sq + error_deg * error_deg;
            if (magnitude(error_deg) > worst) worst = magnitude(error_deg);
            check(magnitude(error_deg) <= phase_tol_deg,
                $sformatf("state %0d (vm %0d drv %0d): phase %.3f deg off state 0 + %0d steps",
                    s, vm, drv, error_deg, s));
        end
        $display("ctrl_tb: model phase error of the applied table at %.2f GHz: rms %.3f deg, worst %.3f deg",
            FreqGhz, $sqrt(sum_sq / 64.0), worst);
    endtask

    // SEQUENCE
    initial begin
        string path;
        int s;

        for (int i = 0; i < 64; i++) begin
            pattern[i] = {3'(i % 8), 7'((37 * i + 31) % 128)};
            expect_table[i] = '0;
        end
        $timeformat(-9, 3, " ns", 0);
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("phase_tol_deg=%f", phase_tol_deg)) ;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "ctrl_tb: no +table=PATH");
        $readmemh(path, trim_table);
        for (int i = 0; i < 64; i++)
            if ($isunknown(trim_table[i])) $fatal(1, "ctrl_tb: %s has no entry %0d", path, i);
        // the short-frame test needs entry 37 to differ between the two tables
        if (trim_table[37] == pattern[37]) $fatal(1, "ctrl_tb: entry 37 equals the pattern's");

        // reset: defined outputs and an empty table
        reset_seen = 1;
        repeat (3) @(negedge clk);
        check(!unknown({vm, drv, err}), "outputs unknown during reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(!unknown({vm, drv, err}), "outputs unknown after reset");
        check({drv, vm, err} === 11'b0, "outputs not zero after reset");
        apply_all("after reset");
        check(err === 1'b0, "err set after reset");

        // distinct entries, written in order, applied in order and backwards
        load_table(0, -1);
        check(err === 1'b0, "err set by a good load");
        apply_all("pattern");
        for (s = 63; s >= 0; s--) apply_state(s, "pattern, backwards");

        // the trimmed table through the model
        load_table(1, -1);
        check(err === 1'b0, "err set by the trimmed table");
        check_phases();

        // a short frame inside a whole load: err holds to the end and that entry stays
        load_table(0, 37);
        check(err === 1'b1, "err low at the end of a load with one short frame");
        apply_all("load with a short frame for state 37");

        // err_clr, and a good frame after it
        pulse_err_clr();
        check(err === 1'b0, "err_clr leaves err high");
        send_entry(37, pattern[37]);
        expect_table[37] = pattern[37];
        settle();
        check(err === 1'b0, "err set by a good frame after err_clr");
        apply_state(37, "entry after err_clr");

        // other counts: 17 bits, 48 bits (16 more than a 5-bit count holds), 1 bit, none
        send_bits({47'b0, 1'b1, 6'd5, 10'h3ff}, 17);
        settle();
        check(err === 1'b1, "17-bit frame leaves err low");
        send_entry(9, pattern[20]);
        settle();
        check(err === 1'b1, "good frame after a 17-bit frame clears err");
        expect_table[9] = pattern[20];
        pulse_err_clr();
        send_bits({16'h0000, 16'h0000, 6'd12, 10'h2aa}, 48);
        settle();
        check(err === 1'b1, "48-bit frame leaves err low");
        pulse_err_clr();
        send_bits(64'h1, 1);
        settle();
        check(err === 1'b1, "1-bit frame leaves err low");
        pulse_err_clr();
        send_bits(64'h0, 0);
        settle();
        check(err === 1'b1, "empty frame leaves err low");
        apply_all("after dropped frames");

        // err_clr with no error, then reset in service
        pulse_err_clr();
        pulse_err_clr();
        check(err === 1'b0, "err_clr with no error sets err");
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk);
        check({drv, vm, err} === 11'b0, "outputs not zero in a second reset");
        @(negedge clk) rst_n = 1'b1;
        for (int i = 0; i < 64; i++) expect_table[i] = '0;
        apply_all("after a second reset");

        check(unknown_cycles == 0, $sformatf("unknown outputs in %0d cycles", unknown_cycles));
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // a run that stops short prints no figures
    initial begin
        #5ms;
        $display("ctrl_tb: stopped at %0t before the sequence ended", $time);
        $fatal(1, "ctrl_tb: watchdog");
    end

endmodule
