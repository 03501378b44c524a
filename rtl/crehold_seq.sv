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

    // A 100 pF cable parked far from vout needs about 2 us on the pin before the held value
    // is back within the function limit, so shorter stretches keep the pin off.
    localparam logic [3:0] SHORTEST_SHOWN = 4'd4;

    logic [3:0] remaining;
    logic       shown;

    // stretch the hold on falling edges
    // Reset is synchronous to the falling edge too: an asynchronous clear inside a
    // stretched hold with clk high would start a runt track.
    always_ff @(negedge clk) begin
        if (!rst_n || !test_en) begin
            hold_req  <= 1'b0;
            remaining <= 4'd0;
            shown     <= 1'b0;
        end else if (hold_req) begin
            remaining <= remaining - 4'd1;
            if (remaining == 4'd1)
                hold_req <= 1'b0;
        end else if (count != 4'd0) begin
            hold_req  <= 1'b1;
            remaining <= count;
            shown     <= count >= SHORTEST_SHOWN;
        end
    end

    // switch the test pin on rising edges, inside the reset
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            atest_en  <= 1'b0;
            atest_sel <= 1'b0;
        end else begin
            atest_sel <= bias_sel;
            atest_en  <= bias_sel ? test_en : hold_req && shown;
        end
    end

endmodule
