// blendfold model sine record

`timescale 1ns / 1ps

module model_record;

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 25.0;
    localparam real FALL = 12.75;

    real        vd;
    logic       clk;
    logic       en;
    logic [5:0] code;
    logic       ready;

    real   frequency_mhz;
    real   amplitude;
    real   phase_deg;
    int    samples;
    int    first;
    string path;
    int    file;
    int    written;

    blendfold_model dut (
        .vd(vd),
        .clk(clk),
        .en(en),
        .code(code),
        .ready(ready)
    );

    function automatic real source(input real time_ns);
        return amplitude * $sin(2.0 * PI * frequency_mhz * 1e-3 * time_ns + phase_deg * PI / 180.0);
    endfunction

    // Read the record's settings
    initial begin
        if (!$value$plusargs("frequency_mhz=%f", frequency_mhz) || !$value$plusargs("amplitude=%f", amplitude)
                || !$value$plusargs("phase_deg=%f", phase_deg) || !$value$plusargs("samples=%d", samples)
                || !$value$plusargs("first=%d", first) || !$value$plusargs("codes=%s", path))
            $fatal(1, "model_record: needs +frequency_mhz +amplitude +phase_deg +samples +first +codes");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_record: cannot write %s", path);
        $display("model_record: %0d samples of %f MHz from clock %0d", samples, frequency_mhz, first);
    end

    // Clock: rising at 0.25 ns, falling at 12.75 ns in each period, as the
    // transistor benches' edges cross half the supply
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

    // Enable just after the start
    initial begin
        en = 1'b0;
        #0.1 en = 1'b1;
    end

    // Input: 10 ps steps from just before each sampling edge to 0.5 ns after
    // it, the longest aperture that the model accepts. The model reads vd only
    // then, so it is left alone in between, which halves the run time.
    initial begin
        real edge_at;
        #0;
        vd = source(0.0);
        for (int n = 0; ; n++) begin
            edge_at = FALL + PERIOD * n;
            #(edge_at - 0.01 - $realtime);
            repeat (52) begin
                vd = source($realtime);
                #0.01;
            end
        end
    end

    // Write the codes of the record, read on the rising edges
    always @(posedge clk) begin
        int clock;
        clock = int'($floor($realtime / PERIOD + 0.5));
        if (clock >= first) begin
            if (ready !== 1'b1 || $isunknown(code))
                $fatal(1, "model_record: ready %b, code %b at clock %0d", ready, code, clock);
            $fdisplay(file, "%0d", code);
            written++;
            if (written == samples) begin
                $fclose(file);
                $display("model_record: wrote %0d codes to %s", written, path);
                $finish;
            end
        end
    end

endmodule
