// Crehold test-mode sequencer

module crehold_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       bias_sel,
    input  logic [3:0] count,
    output logic       hold_req,
    output logic       atest_en,
    output logic       atest_sel
);

    logic [3:0] remaining;

    // stretch the hold on falling edges
    // Reset is synchronous to the falling edge too: an asynchronous clear inside a
    // stretched hold with clk high would start a runt track.
    always_ff @(negedge clk) begin
        if (!rst_n || !test_en) begin
            hold_req  <= 1'b0;
            remaining <= 4'd0;
        end else if (hold_req) begin
            remaining <= remaining - 4'd1;
            if (remaining == 4'd1)
                hold_req <= 1'b0;
        end else if (count != 4'd0) begin
            hold_req  <= 1'b1;
            remaining <= count;
        end
    end

    // switch the test pin on rising edges, inside the reset
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            atest_en  <= 1'b0;
            atest_sel <= 1'b0;
        end else begin
            atest_sel <= bias_sel;
            atest_en  <= bias_sel ? test_en : hold_req;
        end
    end

endmodule
