// Serially loaded phase-state table with a strobed output register.
module phaser_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       strobe,
    input  logic [5:0] state,
    input  logic       err_clr,
    output logic [6:0] vm,
    output logic [2:0] drv,
    output logic       err
);

    localparam int FrameBits = 16;

    // SYNCHRONISER
    // sdi and cs_n go through the same two flops as sclk, so the bit taken at a
    // synchronised sclk edge is the one that edge framed. Sampling sdi raw there would
    // take it two clk cycles late, which at sclk = clk/4 is the next bit.
    logic [2:0] port_meta, port_sync;   // {cs_n, sdi, sclk}
    logic       sclk_last, cs_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            port_meta <= 3'b100;        // idle, deselected with sclk low
            port_sync <= 3'b100;
            sclk_last <= 1'b0;
            cs_last   <= 1'b1;
        end else begin
            port_meta <= {cs_n, sdi, sclk};
            port_sync <= port_meta;
            sclk_last <= port_sync[0];
            cs_last   <= port_sync[2];
        end
    end

    logic selected, sclk_rise, cs_rise, bit_in;
    assign selected  = !port_sync[2];
    assign sclk_rise = port_sync[0] && !sclk_last;
    assign cs_rise   = port_sync[2] && !cs_last;
    assign bit_in    = port_sync[1];

    // FRAME
    logic [FrameBits-1:0] frame;        // {addr[5:0], drv[2:0], vm[6:0]}
    logic [4:0]           count;        // bits of this frame, held at 17 once past 16

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
            count <= '0;
        end else if (!selected) begin
            count <= '0;
        end else if (sclk_rise) begin
            frame <= {frame[FrameBits-2:0], bit_in};
            if (count <= 5'(FrameBits)) count <= count + 5'd1;
        end
    end

    logic frame_good, frame_bad;
    assign frame_good = cs_rise && count == 5'(FrameBits);
    assign frame_bad  = cs_rise && count != 5'(FrameBits);

    // TABLE
    logic [63:0][9:0] entries;          // {drv, vm} of each state

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) entries <= '0;
        else if (frame_good) entries[frame[15:10]] <= frame[9:0];
    end

    // ERROR FLAG
    // A dropped frame wins over err_clr in the same cycle, so no error is lost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) err <= 1'b0;
        else if (frame_bad) err <= 1'b1;
        else if (err_clr) err <= 1'b0;
    end

    // APPLIED CODES
    // One register for both codes, so vm and drv change on the same clk edge.
    logic [9:0] applied;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) applied <= '0;
        else if (strobe) applied <= entries[state];
    end

    assign {drv, vm} = applied;

endmodule
