// Sequencer reset test

`timescale 1ns / 1ps

module crehold_seq_reset_tb;

    localparam int HIGH = 270;
    localparam int LOW = 230;
    localparam int SHOWN = 20;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       test_en = 1'bx;
    logic       bias_sel = 1'bx;
    logic [3:0] count = 4'bxxxx;
    wire        hold_req, atest_en, atest_sel;

    crehold_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .bias_sel(bias_sel), .count(count),
        .hold_req(hold_req), .atest_en(atest_en), .atest_sel(atest_sel)
    );

    int   unknown_outputs = 0;
    int   seed = 7;
    int   samples = 0;
    logic checking = 1'b0;

    // run the clock
    initial begin
        #(HIGH);
        forever begin
            clk = 1'b0;
            #(LOW);
            clk = 1'b1;
            #(HIGH);
        end
    end

    // look for x or z after every edge once reset has acted
    // Icarus 13's $isunknown calls a known concatenation of wires unknown, so the bits are
    // reduced by XOR, which gives x when any of them is x or z.
    always @(clk) begin
        #1;
        if (checking) begin
            samples++;
            if ((^{hold_req, atest_en, atest_sel}) === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN)
                    $display("  unknown output at %0t: hold_req %b, atest_en %b, atest_sel %b",
                             $time, hold_req, atest_en, atest_sel);
            end
        end
    end

    // drive random known inputs
    task automatic randomise;
        test_en = $random(seed);
        bias_sel = $random(seed);
        count = $random(seed);
    endtask

    // hold reset over one falling and one rising edge, then check
    // Outputs are unknown until reset has met one edge of each kind, so the check starts after
    // the first rising edge inside reset.
    task automatic reset_then_run(input bit random_inputs, input int release_offset);
        checking = 1'b0;
        if (random_inputs)
            randomise();
        rst_n = 1'b0;
        @(negedge clk);
        if (random_inputs)
            randomise();
        @(posedge clk);
        checking = 1'b1;
        @(negedge clk);
        #(release_offset);
        rst_n = 1'b1;
        randomise();
        repeat (40) begin
            @(posedge clk);
            #(1 + $unsigned($random(seed)) % (HIGH - 2));
            randomise();
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power up in reset with every other input at x
        $display("reset from power-up with the other inputs at x");
        reset_then_run(1'b0, 100);

        // reset again with the inputs at x, released with clk high
        $display("reset with the other inputs at x, released with clk high");
        test_en = 1'bx;
        bias_sel = 1'bx;
        count = 4'bxxxx;
        reset_then_run(1'b0, LOW + 100);

        // reset with random inputs, released with clk low and high
        $display("reset with random inputs");
        reset_then_run(1'b1, 50);
        reset_then_run(1'b1, LOW + 50);

        $display("outputs checked after reset: %0d", samples);
        if (samples == 0)
            unknown_outputs++;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
