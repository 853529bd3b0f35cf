// blendfold_logic testbench
`timescale 1ns / 1ps

module blendfold_logic_tb;

    logic        clk = 1'b1;
    logic        en = 1'b0;
    logic        bias_good = 1'b0;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [5:0]  code;
    logic        ready;
    int          failures = 0;
    int          checks = 0;

    blendfold_logic dut (.*);

    // Drive the comparator outputs for a differential input vd in LSB
    task automatic apply(input real vd_lsb);
        real x, phase;
        x = vd_lsb + 32.0;
        for (int i = 0; i < 16; i++) begin
            phase = x - i - 32.0 * $floor((x - i) / 32.0);
            fine[i] = (phase > 0.0) && (phase < 16.0);
        end
        for (int b = 0; b < 3; b++)
            coarse[b] = x > 16.0 * (b + 1);
    endtask

    task automatic falling_edges(input int count);
        repeat (count) begin
            #12.5 clk = 1'b0;
            #12.5 clk = 1'b1;
        end
    endtask

    task automatic expect_value(input string what, input logic [5:0] expected_code, input logic expected_ready);
        checks++;
        if ($isunknown(code) || $isunknown(ready) || code != expected_code || ready != expected_ready) begin
            failures++;
            $display("FAIL %s: code %0d ready %b, expected code %0d ready %b", what, code, ready, expected_code, expected_ready);
        end
    endtask

    initial begin
        int expected, edges_to_ready;
        real vd;

        // Check the reset state with en low
        $display("reset with en low");
        bias_good = 1'b1;
        apply(5.5);
        falling_edges(3);
        expect_value("en low", 6'd0, 1'b0);

        // Count edges from en rising to ready
        $display("wake from en rising");
        #3 en = 1'b1;
        edges_to_ready = 0;
        while (ready !== 1'b1 && edges_to_ready < 40) begin
            falling_edges(1);
            edges_to_ready++;
            if (edges_to_ready < 16)
                expect_value($sformatf("edge %0d after en", edges_to_ready), 6'd0, 1'b0);
        end
        checks++;
        if (edges_to_ready != 16) begin
            failures++;
            $display("FAIL ready after %0d falling edges, expected 16", edges_to_ready);
        end

        // Sweep every code centre and 8 LSB of over-range
        $display("code centres from -40 to +40 LSB");
        for (int k = -8; k < 72; k++) begin
            vd = k - 32 + 0.5;
            apply(vd);
            falling_edges(1);
            expected = $rtoi($floor(vd)) + 32;
            if (expected < 0) expected = 0;
            if (expected > 63) expected = 63;
            expect_value($sformatf("vd %0.1f LSB", vd), 6'(expected), 1'b1);
        end

`ifdef GATE_NETLIST
        // The gates keep no register names to preload, so these cases run on the RTL alone
        $display("bias_good cases skipped on the gate netlist: they preload registers by name");
`else
        // Clear at once when bias_good falls with clk stopped
        $display("bias_good low with en high and clk stopped");
        dut.ready = 1'b1;
        dut.code = 6'd63;
        dut.bias_sync = 2'b11;
        dut.edges = 5'd31;
        #1 bias_good = 1'b0;
        #1 expect_value("bias_good fell", 6'd0, 1'b0);
        #5 bias_good = 1'b1;
        #1 expect_value("bias_good rose, clk stopped", 6'd0, 1'b0);

        // Release bias_good through two synchroniser stages and the ready register
        $display("bias_good release");
        dut.edges = 5'd15;
        falling_edges(2);
        expect_value("two edges after bias_good", 6'd0, 1'b0);
        apply(0.5);
        falling_edges(1);
        expect_value("three edges after bias_good", 6'd32, 1'b1);
`endif

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
