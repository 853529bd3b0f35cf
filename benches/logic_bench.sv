// blendfold logic testbench on the model

`timescale 1ns / 1ps

module logic_bench;

    localparam real LSB = 1.0 / 64;
    localparam real PERIOD = 25.0;

    real        vd;
    logic       clk;
    logic       en;
    logic [5:0] code;
    logic       ready;

    // Bare logic with every input but en unknown, for the reset test
    logic [15:0] unknown_fine;
    logic [2:0]  unknown_coarse;
    logic        unknown_bias_good;
    logic [5:0]  bare_code;
    logic        bare_ready;

    int checks;
    int failures;
    int unknown_outputs;
    int falling_edges;
    logic counting;

    blendfold_model dut (
        .vd(vd),
        .clk(clk),
        .en(en),
        .code(code),
        .ready(ready)
    );

    blendfold_logic bare (
        .clk(clk),
        .en(en),
        .bias_good(unknown_bias_good),
        .fine(unknown_fine),
        .coarse(unknown_coarse),
        .code(bare_code),
        .ready(bare_ready)
    );

    // Clock: rising at 0.25 ns, falling at 12.75 ns in each period
    initial begin
        clk = 1'b0;
        #0.25;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Count unknown output bits at every edge once en has been low
    always @(clk) begin
        if (counting) begin
            for (int k = 0; k < 6; k++)
                unknown_outputs += (code[k] !== 1'b0 && code[k] !== 1'b1);
            unknown_outputs += (ready !== 1'b0 && ready !== 1'b1);
        end
    end

    always @(negedge clk)
        falling_edges++;

    function automatic int expected_code(input real input_vd);
        int value;
        value = int'($floor(input_vd / LSB)) + 32;
        return value < 0 ? 0 : value > 63 ? 63 : value;
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("logic_bench: FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // Hold an input for four clocks, so the code of its sample has reached the outputs
    task automatic apply(input real lsb);
        vd = lsb * LSB;
        repeat (4) @(posedge clk);
        #1;
    endtask

    // Code of an input held steady: exact at least 0.5 LSB from a transition,
    // else either code beside it
    task automatic check_level(input real lsb);
        int target;
        real nearest;
        apply(lsb);
        target = expected_code(lsb * LSB);
        nearest = $floor(lsb + 0.5);
        if ($abs(lsb - nearest) < 0.5 && nearest >= -31 && nearest <= 31)
            check(code == target || code == (lsb < nearest ? target + 1 : target - 1),
                  $sformatf("vd %0.3f LSB near a transition gives code %0d, expected %0d or its neighbour", lsb, code, target));
        else
            check(code == target, $sformatf("vd %0.3f LSB gives code %0d, expected %0d", lsb, code, target));
        check(ready === 1'b1, $sformatf("ready is %b while converting", ready));
    endtask

    // Ready must rise on exactly the sixteenth falling edge after en rises
    task automatic wake_up();
        int start;
        en = 1'b1;
        start = falling_edges;
        while (falling_edges - start < 15) begin
            @(posedge clk);
            check(ready === 1'b0 && code === 6'd0, $sformatf("ready %b, code %0d, %0d falling edges after en", ready, code, falling_edges - start));
        end
        @(negedge clk);
        #1;
        check(ready === 1'b1, $sformatf("ready is %b on the sixteenth falling edge after en", ready));
    endtask

    initial begin
        int previous;
        vd = 0.0;
        en = 1'b0;
        counting = 1'b0;
        unknown_fine = 'x;
        unknown_coarse = 'x;
        unknown_bias_good = 1'bx;

        // Reset: en low clears the logic whatever its other inputs hold
        #1;
        counting = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        for (int k = 0; k < 6; k++)
            unknown_outputs += (bare_code[k] !== 1'b0 && bare_code[k] !== 1'b1);
        unknown_outputs += (bare_ready !== 1'b0 && bare_ready !== 1'b1);
        check(code === 6'd0 && ready === 1'b0, "code and ready are not 0 with en low");
        $display("logic_bench: reset done");

        // Wake up with the bias already good
        repeat (6) @(posedge clk);
        wake_up();
        $display("logic_bench: ready after sixteen falling edges");

        // Every code centre
        for (int k = 0; k < 64; k++)
            check_level(k - 32 + 0.5);
        $display("logic_bench: code centres done");

        // Ramp in quarter LSB through the range and 8 LSB of over-range each way
        previous = 0;
        for (real lsb = -40.0; lsb <= 40.0; lsb += 0.25) begin
            check_level(lsb);
            check(code >= previous, $sformatf("code falls from %0d to %0d at %0.2f LSB", previous, code, lsb));
            previous = code;
        end
        $display("logic_bench: ramp done");

        // Fold boundaries in eighth LSB steps, where the coarse bits change
        for (int boundary = 16; boundary <= 48; boundary += 16) begin
            previous = boundary - 3;
            for (real lsb = boundary - 34.0; lsb <= boundary - 30.0; lsb += 0.125) begin
                check_level(lsb);
                check(code >= previous, $sformatf("code falls from %0d to %0d at %0.3f LSB", previous, code, lsb));
                previous = code;
            end
        end
        $display("logic_bench: fold boundaries done");

        // bias_good low clears ready and code at once, and ready returns on
        // the third falling edge after it rises again
        vd = 10.5 * LSB;
        repeat (4) @(posedge clk);
        force dut.bias_good = 1'b0;
        #1;
        check(ready === 1'b0 && code === 6'd0, "ready or code held through bias_good low");
        repeat (3) @(posedge clk);
        release dut.bias_good;
        repeat (2) @(negedge clk);
        #1;
        check(ready === 1'b0, "ready back within two falling edges of bias_good");
        repeat (2) @(negedge clk);
        #1;
        check(ready === 1'b1 && code == 6'd42, $sformatf("ready %b, code %0d two edges later", ready, code));

        // A short drop of bias_good between edges
        @(posedge clk);
        #3;
        force dut.bias_good = 1'b0;
        #2;
        release dut.bias_good;
        #1;
        check(ready === 1'b0, "ready held through a 2 ns drop of bias_good");
        repeat (4) @(negedge clk);
        #1;
        check(ready === 1'b1, "ready not back after a short drop of bias_good");
        $display("logic_bench: bias_good sequences done");

        // en low in the middle of converting, then a new wake-up
        @(posedge clk);
        #5;
        en = 1'b0;
        #1;
        check(ready === 1'b0 && code === 6'd0, "ready or code held through en low");
        repeat (3) @(posedge clk);
        wake_up();
        apply(-20.5);
        check(code == 6'd11, $sformatf("code %0d after waking again, expected 11", code));

        // en for a few clocks only
        en = 1'b0;
        repeat (2) @(posedge clk);
        en = 1'b1;
        repeat (5) @(posedge clk);
        en = 1'b0;
        #1;
        check(ready === 1'b0, "ready after a short enable");
        repeat (2) @(posedge clk);
        wake_up();
        $display("logic_bench: en sequences done");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
