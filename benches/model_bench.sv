// natwakeflash model bench stimulus
`timescale 1ps / 1fs

module model_bench;

    localparam real PERIOD = 5000.0;
    localparam real FIRST_EDGE = 2500.0;
    localparam real COMMON_MODE = 1.0;
    localparam real LEVEL_CHANGE = 1500.0;
    localparam real READ_DELAY = 7500.0;
    localparam real SINE_STEP = 100.0;
    localparam int  WAKE = 2;
    localparam int  MAX_SAMPLES = 65536;

    real vinp, vinn;
    logic clk, pd;
    logic [3:0] trim;
    wire [4:0] dout;
    wire valid;

    string levels_path, codes_path, held_path;
    real levels [0:MAX_SAMPLES-1];
    real amplitude, frequency, phase, value;
    integer samples, warm_up, code, file, output_file, held_file, failures;

    nwf_model dut (
        .vinp(vinp), .vinn(vinn), .clk(clk), .pd(pd), .trim(trim), .dout(dout), .valid(valid)
    );

    function real edge_time(input integer cycle);
        return FIRST_EDGE + cycle * PERIOD;
    endfunction

    task set_level(input real difference);
        vinp = COMMON_MODE + difference / 2.0;
        vinn = COMMON_MODE - difference / 2.0;
    endtask

    // clock with its first rising edge at 2.5 ns
    initial begin
        clk = 0;
        #(FIRST_EDGE);
        forever begin
            clk = 1;
            #(PERIOD / 2.0) clk = 0;
            #(PERIOD / 2.0);
        end
    end

    initial begin
        if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_bench: no +trim=CODE");
        if (!$value$plusargs("warm_up=%d", warm_up)) warm_up = 16;
        if (warm_up < 12) $fatal(1, "model_bench: valid needs a warm-up of 12 cycles at least");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_bench: no +codes=FILE");
        trim = 4'(code);
        failures = 0;

        // read the levels, or set up the sine
        if ($value$plusargs("levels=%s", levels_path)) begin
            file = $fopen(levels_path, "r");
            if (file == 0) $fatal(1, "model_bench: cannot open %s", levels_path);
            samples = 0;
            while ($fscanf(file, "%f", value) == 1) begin
                if (samples == MAX_SAMPLES) $fatal(1, "model_bench: more than %0d levels", MAX_SAMPLES);
                levels[samples] = value;
                samples++;
            end
            if (!$feof(file)) $fatal(1, "model_bench: %s holds a line that is not a level", levels_path);
            $fclose(file);
            if (samples == 0) $fatal(1, "model_bench: %s holds no levels", levels_path);
            amplitude = 0.0;
        end else begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
                || !$value$plusargs("samples=%d", samples))
                $fatal(1, "model_bench: give +levels=FILE, or +amplitude=V +frequency=HZ +samples=N");
            if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        end

        // wake the macro from power-down, holding the first level
        pd = 1;
        set_level(amplitude > 0.0 ? 0.0 : levels[0]);
        output_file = $fopen(codes_path, "w");
        if (output_file == 0) $fatal(1, "model_bench: cannot write %s", codes_path);
        #(edge_time(WAKE) - PERIOD / 4.0) pd = 0;
    end

    // staircase: each level reaches the pins 1.5 ns after the edge before its sample
    initial begin
        #1;
        if (amplitude == 0.0) begin
            for (int sample = 1; sample < samples; sample++) begin
                #(edge_time(warm_up + sample - 1) + LEVEL_CHANGE - $realtime);
                set_level(levels[sample]);
            end
        end
    end

    // sine: sample s is taken at the rising edge of cycle warm_up + s
    initial begin
        #1;
        if (amplitude > 0.0) begin
            forever begin
                set_level(amplitude * $sin(2.0 * 3.14159265358979323846 * frequency
                                           * ($realtime - edge_time(warm_up)) * 1e-12 + phase));
                #(SINE_STEP);
            end
        end
    end

    // write each sample's held difference, half a cycle after its aperture, if asked
    initial begin
        #1;
        if ($value$plusargs("held=%s", held_path)) begin
            held_file = $fopen(held_path, "w");
            if (held_file == 0) $fatal(1, "model_bench: cannot write %s", held_path);
            for (int sample = 0; sample < samples; sample++) begin
                #(edge_time(warm_up + sample) + PERIOD / 2.0 - $realtime);
                $fwrite(held_file, "%.12e\n", dut.held);
            end
            $fclose(held_file);
        end
    end

    // read each sample's code one cycle later, while valid holds
    initial begin
        #1;
        for (int sample = 0; sample < samples; sample++) begin
            #(edge_time(warm_up + sample) + READ_DELAY - $realtime);
            if (valid !== 1'b1) failures++;
            if ($isunknown(dout)) $fatal(1, "model_bench: dout is unknown at sample %0d", sample);
            $fwrite(output_file, "%0d\n", dout);
        end
        $fclose(output_file);
        if (failures != 0) $fatal(1, "model_bench: valid was low at %0d samples", failures);
        $display("model_bench: %0d samples written to %s", samples, codes_path);
        $finish;
    end

endmodule
