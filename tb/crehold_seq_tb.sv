// Sequencer bench against its model

`timescale 1ns / 1ps

module crehold_seq_tb;

    localparam int HIGH = 270;
    localparam int LOW = 230;
    localparam int PERIOD = HIGH + LOW;
    localparam int SHOWN = 20;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       bias_sel = 1'b0;
    logic [3:0] count = 4'd0;
    wire        hold_req, atest_en, atest_sel;

    crehold_seq dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .bias_sel(bias_sel), .count(count),
        .hold_req(hold_req), .atest_en(atest_en), .atest_sel(atest_sel)
    );

    int failures = 0;
    int seed = 20261225;

    // model state
    int   falls = 0;
    logic model_hold = 1'bx;
    logic model_en = 1'bx;
    logic model_sel = 1'bx;
    logic last_rise_held = 1'b0;
    int   stretch_end = -1;
    int   stretch_count = 0;
    logic stretch_done = 1'b0;

    // coverage of whole stretches
    int   completed [0:15];
    int   unstretched = 0;
    realtime rose_at = 0;
    realtime fell_at = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("  mismatch at %0t: %s", $time, what);
    endtask

    // step the model at a falling edge
    // A falling edge starts a hold only when the rising edge before it started a track, that is
    // when that rising edge saw hold_req low. The stretch ends count falling edges later.
    task automatic model_fall;
        falls++;
        stretch_done = 1'b0;
        if (!rst_n || !test_en) begin
            model_hold = 1'b0;
            stretch_end = -1;
        end else if (model_hold === 1'b1) begin
            if (falls == stretch_end) begin
                model_hold = 1'b0;
                stretch_done = 1'b1;
            end
        end else if (!last_rise_held) begin
            if (count == 0) begin
                unstretched++;
            end else begin
                model_hold = 1'b1;
                stretch_end = falls + count;
                stretch_count = count;
            end
        end
    endtask

    // step the model at a rising edge
    task automatic model_rise;
        last_rise_held = model_hold;
        if (!rst_n) begin
            model_en = 1'b0;
            model_sel = 1'b0;
        end else begin
            model_sel = bias_sel;
            model_en = bias_sel ? test_en : model_hold && stretch_count >= 4;
        end
    endtask

    // compare the outputs with the model
    task automatic compare(input string edge_name);
        if (hold_req !== model_hold)
            fail($sformatf("hold_req %b after the %s edge, model %b", hold_req, edge_name, model_hold));
        if (atest_en !== model_en)
            fail($sformatf("atest_en %b after the %s edge, model %b", atest_en, edge_name, model_en));
        if (atest_sel !== model_sel)
            fail($sformatf("atest_sel %b after the %s edge, model %b", atest_sel, edge_name, model_sel));
    endtask

    // run the clock, the model and the comparison
    // The model reads the inputs before the edge, as the registers do. Inputs changed at an
    // edge are assigned non-blocking after it, so neither sees them until the next edge.
    initial begin
        #(HIGH);
        forever begin
            model_fall();
            clk = 1'b0;
            #1 compare("falling");
            #(LOW - 1);
            model_rise();
            clk = 1'b1;
            #1 compare("rising");
            #(HIGH - 1);
        end
    end

    // hold_req moves only with clk low
    always @(hold_req)
        if (clk !== 1'b0)
            fail($sformatf("hold_req moved to %b with clk high", hold_req));

    // the test pin moves only with clk high
    always @(atest_en or atest_sel)
        if (clk !== 1'b1)
            fail($sformatf("atest_en %b, atest_sel %b moved with clk low", atest_en, atest_sel));

    // time each whole stretch
    // A netlist's gate delays may move either end by less than 1 ns.
    always @(posedge hold_req)
        rose_at = $realtime;

    always @(negedge hold_req) begin
        fell_at = $realtime;
        #0.5;
        if (stretch_done) begin
            if (fell_at - rose_at > stretch_count * PERIOD + 1 || fell_at - rose_at < stretch_count * PERIOD - 1)
                fail($sformatf("a stretch of count %0d lasted %0.1f ns", stretch_count, fell_at - rose_at));
            completed[stretch_count]++;
        end
    end

    // wait for an edge or a time inside a phase
    // At an edge the inputs change non-blocking, after the registers have read them.
    task automatic drive(input int moment, input int offset, input logic reset_n, input logic enable,
                         input logic bias, input logic [3:0] number);
        case (moment)
            0: @(negedge clk);
            1: @(posedge clk);
            2: begin @(posedge clk); #(1 + offset % (HIGH - 2)); end
            default: begin @(negedge clk); #(1 + offset % (LOW - 2)); end
        endcase
        if (moment < 2) begin
            rst_n <= reset_n;
            test_en <= enable;
            bias_sel <= bias;
            count <= number;
        end else begin
            rst_n = reset_n;
            test_en = enable;
            bias_sel = bias;
            count = number;
        end
    endtask

    task automatic periods(input int number);
        repeat (number) @(negedge clk);
    endtask

    int moment, offset, number, whole;
    logic enable, bias, reset_n;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        foreach (completed[index])
            completed[index] = 0;

        // reset
        $display("reset for three periods");
        periods(3);
        drive(1, 0, 1'b1, 1'b0, 1'b0, 4'd0);
        periods(2);

        // sweep count with the pin on vout, then on the bias
        for (int select = 0; select < 2; select++) begin
            $display("count 0 to 15 with bias_sel %0d", select);
            for (int value = 0; value < 16; value++) begin
                drive(value % 4, 37 + 11 * value, 1'b1, 1'b1, select[0], value[3:0]);
                periods(2 * value + 4);

                // drop test_en for a period mid-stretch
                if (value % 3 == 1) begin
                    drive((value + 1) % 4, 53 + 7 * value, 1'b1, 1'b0, select[0], value[3:0]);
                    drive((value + 2) % 4, 19 + 5 * value, 1'b1, 1'b1, select[0], value[3:0]);
                    periods(2);
                end
            end
        end

        // reset pulse inside a stretch with clk high
        $display("reset pulses inside a stretched hold");
        drive(0, 0, 1'b1, 1'b1, 1'b0, 4'd6);
        @(posedge hold_req);
        @(posedge clk);
        #60 rst_n = 1'b0;
        if (clk !== 1'b1 || hold_req !== 1'b1)
            fail("the reset pulse missed the stretch with clk high");
        #100 rst_n = 1'b1;
        periods(2);

        // reset over the falling edge of a stretch, then over a rising edge
        @(posedge clk);
        #200 rst_n = 1'b0;
        if (hold_req !== 1'b1)
            fail("the reset over a falling edge missed the stretch");
        @(negedge clk);
        #100 rst_n = 1'b1;
        if (hold_req !== 1'b0)
            fail("the reset over a falling edge left hold_req high");
        periods(1);
        @(posedge hold_req);
        @(negedge clk);
        #150 rst_n = 1'b0;
        @(posedge clk);
        #100 rst_n = 1'b1;
        if (hold_req !== 1'b1 || atest_en !== 1'b0)
            fail("the reset over a rising edge moved hold_req or left atest_en high");
        periods(8);

        // change every input at random moments
        $display("4000 random changes at and between the edges");
        for (int step = 0; step < 4000; step++) begin
            moment = $unsigned($random(seed)) % 4;
            offset = $unsigned($random(seed)) % 1000;
            number = $unsigned($random(seed)) % 16;
            enable = ($unsigned($random(seed)) % 8) != 0;
            bias = ($unsigned($random(seed)) % 4) == 0;
            reset_n = ($unsigned($random(seed)) % 64) != 0;
            drive(moment, offset, reset_n, enable, bias, number[3:0]);
            if (!reset_n)
                drive(($unsigned($random(seed)) % 4), $unsigned($random(seed)) % 1000, 1'b1, enable, bias, number[3:0]);
        end
        periods(20);

        // every count has finished a whole stretch
        whole = 0;
        for (int value = 1; value < 16; value++) begin
            whole += completed[value];
            if (completed[value] == 0)
                fail($sformatf("no whole stretch of count %0d ran", value));
        end
        if (unstretched == 0)
            fail("no hold started with count 0");
        $display("whole stretches from count 1 to 15: %0d", whole);
        $display("falling edges: %0d", falls);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
