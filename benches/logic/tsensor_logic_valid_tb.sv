`timescale 1ns / 1ps

module tsensor_logic_valid_tb;

    localparam int STROBES = 3;
    localparam int LAST_CLOCK = 2400;  // three fast conversions take 1728 clocks

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        mode = 1'b0;
    logic        bs = 1'b0;
    logic [18:0] ot_threshold = 19'd117965;
    logic [18:0] ot_threshold_hr = 19'd104858;
    logic [11:0] ot_hysteresis = 12'd2048;
    logic        mod_clk;
    logic        int_reset;
    logic        mode_q;
    logic [18:0] dout;
    logic        dout_mode;
    logic        valid;
    logic        ot;
    logic        fault;

    tsensor_logic dut (.*);

    // 4 MHz
    always #125 clk = ~clk;

    // LFSR BITSTREAM
    logic [6:0] lfsr = 7'h5a;
    always @(negedge clk) begin
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        bs = lfsr[0];
    end

    // VALID STROBES
    // Each rising edge of valid is reported with its time, and the run ends after
    // STROBES of them or at LAST_CLOCK, whichever comes first.
    int   strobes = 0;
    logic valid_before = 1'b0;

    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (int clock = 1; clock <= LAST_CLOCK && strobes < STROBES; clock++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1 && valid_before !== 1'b1) begin
                $display("valid clock %0d time_ns %0.3f mode %0d", clock, $realtime, dout_mode);
                strobes++;
            end
            valid_before = valid;
        end
        $display("finished strobes %0d", strobes);
        $finish(0);
    end

endmodule
