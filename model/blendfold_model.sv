// blendfold real-number model

`timescale 1ns / 1ps

module blendfold_model (
    input  real        vd,
    input  logic       clk,
    input  logic       en,
    output logic [5:0] code,
    output logic       ready
);

    localparam real LSB = 1.0 / 64;
    localparam real PI = 3.14159265358979;

    // Parameters, ideal until +model_params names a file
    real tap [0:24];
    real cell_swing [0:3];
    real cell_range [0:3];
    real folder_offset [0:3];
    real interpolation_error [0:64];
    real coarse_error [0:2];
    real hold_level [0:15];
    real hold_gain [0:15];
    int  hold_levels;
    int  hold_gains;
    real hold_memory;
    real aperture_ns;
    real folder_share [0:3];
    real node_offset [0:15];
    real comparator_offset;
    real noise_rms;
    real bias_startup_ns;
    int  noise_seed;

    real         cell_centre [0:3][0:6];
    real         held;
    logic [15:0] fine;
    logic [2:0]  coarse;
    logic        bias_good;
    int unsigned en_rises;
    int unsigned bias_released;

    // Input of the cell of a transition: Vr(+m) - Vr(-m)
    function automatic real centre(input int transition);
        int m;
        m = (transition - 32) / 4;
        return tap[12 + m] - tap[12 - m];
    endfunction

    // Folder f: its cells from transition 4f - 16 in steps of 16, alternating
    // in sign, each a tanh of its own linear range; F0 has seven cells and
    // the others six and a balancing cell, which the offset carries
    function automatic real folder(input int f, input real v);
        real total;
        total = 0.0;
        for (int k = 0; k < (f == 0 ? 7 : 6); k++)
            total += (k % 2 ? -1.0 : 1.0) * $tanh((v - cell_centre[f][k]) / cell_range[f]);
        return cell_swing[f] * total + folder_offset[f];
    endfunction

    // Fine signal Si at the strobe: 4x interpolation from folder i/4 towards
    // the next one (the inverted F0 after F3), each folder times the share of
    // it that has settled, shifted by the interpolation error of its crossing
    // nearest v
    function automatic real fine_signal(input int i, input real v);
        int fold;
        int transition;
        real shifted;
        real lower;
        real upper;
        fold = int'($floor((v / LSB + 32 - i) / 16 + 0.5));
        fold = fold < 0 ? 0 : fold > (64 - i) / 16 ? (64 - i) / 16 : fold;
        transition = i + 16 * fold;
        shifted = v - interpolation_error[transition] * LSB;
        lower = folder_share[i / 4] * folder(i / 4, shifted);
        if (i / 4 == 3)
            upper = -folder_share[0] * folder(0, shifted);
        else
            upper = folder_share[i / 4 + 1] * folder(i / 4 + 1, shifted);
        return ((4 - i % 4) * lower + (i % 4) * upper) / 4.0;
    endfunction

    // Coarse signal b: the drain pair of the F0 cell at transition 16 (b + 1)
    function automatic real coarse_signal(input int b, input real v);
        return $tanh((v - centre(16 * (b + 1)) - coarse_error[b] * LSB) / cell_range[0]);
    endfunction

    // Hold gain at v: linear between the measured levels, flat beyond them
    function automatic real gain_at(input real v);
        if (v <= hold_level[0])
            return hold_gain[0];
        for (int k = 1; k < hold_levels; k++)
            if (v <= hold_level[k])
                return hold_gain[k - 1] + (hold_gain[k] - hold_gain[k - 1]) * (v - hold_level[k - 1])
                    / (hold_level[k] - hold_level[k - 1]);
        return hold_gain[hold_levels - 1];
    endfunction

    // Gaussian draw for the input-referred noise
    function automatic real gaussian();
        real first;
        real second;
        first = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // Set ideal parameters, then read a parameter file
    initial begin
        string path;
        logic [8 * 32 - 1:0] name;
        int    file;
        int    index;
        int    count;
        real   value;

        for (int k = 0; k < 25; k++)
            tap[k] = 1.0 + (k - 12) * 2 * LSB;
        for (int f = 0; f < 4; f++) begin
            cell_swing[f] = f % 2 ? -0.12 : -0.145;
            cell_range[f] = 10 * LSB;
            folder_offset[f] = f == 0 ? 0.0 : -cell_swing[f];
        end
        for (int j = 0; j < 65; j++)
            interpolation_error[j] = 0.0;
        for (int b = 0; b < 3; b++)
            coarse_error[b] = 0.0;
        hold_level[0] = 0.0;
        hold_gain[0] = 1.0;
        hold_levels = 1;
        hold_gains = 1;
        hold_memory = 0.0;
        aperture_ns = 0.0;
        for (int f = 0; f < 4; f++)
            folder_share[f] = 1.0;
        for (int i = 0; i < 16; i++)
            node_offset[i] = 0.0;
        comparator_offset = 0.0;
        noise_rms = 0.0;
        bias_startup_ns = 100.0;
        noise_seed = 1;
        held = 0.0;

        if ($value$plusargs("model_params=%s", path)) begin
            hold_levels = 0;
            hold_gains = 0;
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", name, index, value);
                if (count != 3)
                    $fatal(1, "model: unreadable line in %s", path);
                if (name == "tap")
                    tap[index] = value;
                else if (name == "cell_swing")
                    cell_swing[index] = value;
                else if (name == "cell_range")
                    cell_range[index] = value;
                else if (name == "folder_offset")
                    folder_offset[index] = value;
                else if (name == "interpolation_error")
                    interpolation_error[index] = value;
                else if (name == "coarse_error")
                    coarse_error[index] = value;
                else if (name == "hold_level" || name == "hold_gain") begin
                    if (index < 0 || index > 15)
                        $fatal(1, "model: %0s index %0d outside 0 to 15 in %0s", name, index, path);
                    if (name == "hold_level") begin
                        hold_level[index] = value;
                        hold_levels = index + 1 > hold_levels ? index + 1 : hold_levels;
                    end else begin
                        hold_gain[index] = value;
                        hold_gains = index + 1 > hold_gains ? index + 1 : hold_gains;
                    end
                end
                else if (name == "hold_memory")
                    hold_memory = value;
                else if (name == "aperture_ns")
                    aperture_ns = value;
                else if (name == "folder_share")
                    folder_share[index] = value;
                else if (name == "node_offset")
                    node_offset[index] = value;
                else if (name == "comparator_offset")
                    comparator_offset = value;
                else if (name == "noise_rms")
                    noise_rms = value;
                else if (name == "bias_startup_ns")
                    bias_startup_ns = value;
                else if (name == "noise_seed")
                    noise_seed = int'(value);
                else
                    $fatal(1, "model: unknown parameter %0s in %0s", name, path);
            end
            $fclose(file);

            // Check the hold gain's levels
            if (hold_levels == 0 || hold_levels != hold_gains)
                $fatal(1, "model: %0d hold levels and %0d hold gains in %0s", hold_levels, hold_gains, path);
            for (int k = 1; k < hold_levels; k++)
                if (hold_level[k] <= hold_level[k - 1])
                    $fatal(1, "model: hold levels do not rise at index %0d in %0s", k, path);
        end

        // Place each folder's cells at the taps once
        for (int f = 0; f < 4; f++)
            for (int k = 0; k < (f == 0 ? 7 : 6); k++)
                cell_centre[f][k] = centre(4 * f - 16 + 16 * k);
        if (aperture_ns < 0.0 || aperture_ns > 0.5)
            $fatal(1, "model: aperture %f ns lies outside the 0 to 0.5 ns that the testbenches resolve", aperture_ns);
    end

    // Bias: bias_good follows en after the start-up time
    always @(posedge en) begin
        en_rises++;
        bias_released <= #(bias_startup_ns) en_rises;
    end
    assign bias_good = en && en_rises != 0 && bias_released == en_rises;

    // Hold: sample on the falling edge after the aperture delay with the gain
    // at the input, keeping a share of the previous sample
    always @(negedge clk) begin
        real gain;
        #(aperture_ns);
        gain = gain_at(vd);
        held = gain * vd + hold_memory * (held - gain * vd) + noise_rms * gaussian();
    end

    // Comparators: decide on the rising edge, on the settled part of each
    // signal and what the reset leaves on it; held in reset while en is low
    always @(posedge clk or negedge en) begin
        if (!en) begin
            fine <= '0;
            coarse <= '0;
        end else begin
            for (int i = 0; i < 16; i++)
                fine[i] <= fine_signal(i, held) + node_offset[i] + comparator_offset > 0.0;
            for (int b = 0; b < 3; b++)
                coarse[b] <= coarse_signal(b, held) > 0.0;
        end
    end

    blendfold_logic encoder (
        .clk(clk),
        .en(en),
        .bias_good(bias_good),
        .fine(fine),
        .coarse(coarse),
        .code(code),
        .ready(ready)
    );

endmodule
