// natwakeflash logic testbench
`timescale 1ps / 1fs

module nwf_logic_tb;

    localparam real PERIOD = 5000.0;
    localparam real LSB = 0.7 / 32.0;
    localparam real COMMON_MODE = 1.0;
    localparam real SINE_STEP = 10.0;
    localparam real CHECK_DELAY = 1000.0;
    localparam real FORCE_DELAY = 1500.0;
    localparam int  PHASES = 20;
    localparam int  MAX_WAKE_CLOCKS = 20;
    localparam int  REPORTED = 20;

    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    logic clk = 1'b0;
    logic pd;
    logic [3:0] trim = 4'd8;
    logic [4:0] dout;
    logic valid;

    nwf_model dut (
        .vinp(vinp), .vinn(vinn), .clk(clk), .pd(pd), .trim(trim), .dout(dout), .valid(valid)
    );

    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int wake_cycles;
    string part = "reset";

    // trim codes of the ramps, and overrange levels in volts
    logic [3:0] trim_codes [3] = '{4'd8, 4'd0, 4'd15};
    real overrange [4] = '{0.5, -0.5, 1.4, -1.4};

    // the logic as the bench expects it, stepped on the clock that the logic sees
    wire logic_clock = dut.logic_core.clk;
    int edges_since_wake = 0;
    logic [4:0] expected_captured = '0;
    logic [4:0] expected_dout = '0;
    logic expected_valid = 1'b0;

    // bubbles forced onto the comparator outputs
    logic forcing = 1'b0;
    logic [31:1] forced_therm;
    int bubble_position = 0;

    // host clocks from the wake to valid
    int host_edges = 0;
    int longest_wake = 0;
    int shortest_wake = 1000;
    logic counting_wake = 1'b0;

    // host clock, rising edges at 2.5 ns, 7.5 ns and so on
    always #(PERIOD / 2.0) clk = ~clk;

    // comparator decisions that the model's held sample and thresholds give
    function automatic logic [31:1] ideal_therm();
        logic [31:1] therm;
        for (int k = 1; k <= 31; k++) therm[k] = dut.held > dut.threshold[k];
        return therm;
    endfunction

    // bubble rule: each bit becomes the majority of itself and its two neighbours, with a 1
    // below the first and a 0 above the last; several edges left after it are ORed, as the
    // encoder does
    function automatic logic [4:0] reference_code(input logic [31:1] therm);
        logic [32:0] padded;
        logic [31:1] corrected;
        logic [4:0] code;
        int votes;
        padded = {1'b0, therm, 1'b1};
        for (int k = 1; k <= 31; k++) begin
            votes = padded[k - 1] + padded[k] + padded[k + 1];
            corrected[k] = votes >= 2;
        end
        code = '0;
        for (int k = 1; k <= 31; k++)
            if (corrected[k] && (k == 31 || !corrected[k + 1])) code = code | 5'(k);
        return code;
    endfunction

    // step the expected logic
    always @(posedge pd) begin
        edges_since_wake = 0;
        expected_captured = '0;
        expected_dout = '0;
        expected_valid = 1'b0;
        counting_wake = 1'b0;
    end

    always @(negedge logic_clock) begin
        if (pd === 1'b0 && edges_since_wake >= 2)
            expected_captured = reference_code(forcing ? forced_therm : ideal_therm());
        else
            expected_captured = '0;
    end

    always @(posedge logic_clock) begin
        if (pd === 1'b0) begin
            edges_since_wake++;
            expected_dout = (edges_since_wake >= 3) ? expected_captured : 5'd0;
            expected_valid = edges_since_wake >= wake_cycles + 3;
        end
    end

    // count host clocks from pd falling to valid rising
    always @(negedge pd) begin
        host_edges = 0;
        counting_wake = 1'b1;
    end

    always @(posedge clk) if (counting_wake) host_edges++;

    always @(posedge valid) begin
        if (counting_wake) begin
            if (host_edges > longest_wake) longest_wake = host_edges;
            if (host_edges < shortest_wake) shortest_wake = host_edges;
            if (host_edges > MAX_WAKE_CLOCKS) begin
                failures++;
                $display("logic: FAIL %s: valid rose %0d clocks after pd fell, more than %0d",
                         part, host_edges, MAX_WAKE_CLOCKS);
            end
            counting_wake = 1'b0;
        end
    end

    // compare the outputs with the expected logic
    task automatic check();
        checks++;
        // Icarus 13 gives $isunknown of a concatenation as 1, so test each output alone
        if ($isunknown(dout) || $isunknown(valid)) begin
            reset_unknowns++;
            if (reset_unknowns <= REPORTED)
                $display("logic: UNKNOWN %s at %0.1f ns: dout %b, valid %b", part, $realtime / 1000.0, dout, valid);
        end
        if (dout !== expected_dout) begin
            failures++;
            if (failures <= REPORTED)
                $display("logic: FAIL %s at %0.1f ns: dout %0d (%b), expected %0d", part, $realtime / 1000.0,
                         dout, dout, expected_dout);
        end
        if (valid !== expected_valid) begin
            failures++;
            if (failures <= REPORTED)
                $display("logic: FAIL %s at %0.1f ns: valid %b, expected %b", part, $realtime / 1000.0,
                         valid, expected_valid);
        end
    endtask

    always @(clk) begin
        #(CHECK_DELAY);
        check();
    end

    always @(posedge pd) begin
        #10;
        check();
    end

    // update the forced vector mid-cycle, from the sample just held
    always @(posedge clk) begin
        #(FORCE_DELAY);
        if (forcing) forced_therm = ideal_therm() ^ (31'b1 << (bubble_position - 1));
    end

    task automatic set_level(input real difference);
        vinp = COMMON_MODE + difference / 2.0;
        vinn = COMMON_MODE - difference / 2.0;
    endtask

    task automatic report(input string name);
        $display("logic: %s done, %0d checks, %0d failures, %0d unknowns so far", name, checks, failures,
                 reset_unknowns);
    endtask

    // move the input between clock edges, while the switches track
    task automatic next_sample();
        @(negedge clk);
    endtask

    // change the trim between the capture and the next aperture, so that no sample in flight
    // was decided on other thresholds than the bench reads
    task automatic set_trim(input logic [3:0] code);
        @(negedge clk);
        #(CHECK_DELAY);
        trim = code;
    endtask

    task automatic run_sine(input int cycles, input real bin, input real samples, input real amplitude);
        real frequency, start;
        frequency = bin / samples / (PERIOD * 1e-12);
        start = $realtime;
        repeat (int'(cycles * PERIOD / SINE_STEP)) begin
            set_level(amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - start) * 1e-12));
            #(SINE_STEP);
        end
    endtask

    task automatic run_ramp(input real from_lsb, input real to_lsb, input real step_lsb);
        int steps;
        steps = int'((to_lsb - from_lsb) / step_lsb);
        for (int step = 0; step <= steps; step++) begin
            next_sample();
            set_level((from_lsb + step * step_lsb) * LSB);
        end
        repeat (3) next_sample();
    endtask

    // a level at the centre of code n from the model's own thresholds
    function automatic real code_centre(input int code);
        if (code <= 0) return dut.threshold[1] - LSB;
        if (code >= 31) return dut.threshold[31] + LSB;
        return (dut.threshold[code] + dut.threshold[code + 1]) / 2.0;
    endfunction

    task automatic force_bubble(input int position, input int code);
        next_sample();
        set_level(code_centre(code));
        repeat (2) next_sample();
        @(posedge clk);
        bubble_position = position;
        forcing = 1'b1;

        // Force the logic's own input port. Icarus refuses a force of a changing value on the
        // model's therm, a logic variable driven by a continuous assignment.
        force dut.logic_core.therm = forced_therm;
        repeat (3) @(posedge clk);
        #(FORCE_DELAY / 2.0);
        forcing = 1'b0;
        release dut.logic_core.therm;
    endtask

    // raise pd a given time after a rising edge, hold it, and release it as far after another
    task automatic sleep_and_wake(input real phase, input int asleep);
        @(posedge clk);
        #(phase);
        pd = 1'b1;
        repeat (asleep) @(posedge clk);
        #(phase);
        pd = 1'b0;
    endtask

    initial begin
        // Drive pd in the NBA region at time zero, so every process of the logic already waits
        // on its edge. In silicon the asynchronous set sees a level, which has no start-up race.
        pd <= 1'b1;
        wake_cycles = dut.logic_core.WAKE_CYCLES;
        $display("logic: WAKE_CYCLES %0d, so valid is expected at the logic's clock edge %0d after a wake",
                 wake_cycles, wake_cycles + 3);

        // reset from time zero, then the first wake
        part = "reset from time zero";
        repeat (4) @(posedge clk);
        #1300;
        pd = 1'b0;
        repeat (wake_cycles + 6) next_sample();
        report(part);

        // full-scale sine, 128 samples of bin 61
        part = "sine";
        run_sine(136, 61.0, 128.0, 0.35);
        report(part);

        // ramp over the whole range and past both ends, at three trim codes
        foreach (trim_codes[i]) begin
            set_trim(trim_codes[i]);
            part = $sformatf("ramp at trim %0d", trim);
            run_ramp(-16.5, 16.5, 0.25);
            report(part);
        end
        set_trim(4'd8);

        // overrange at both ends
        part = "overrange";
        foreach (overrange[i]) begin
            next_sample();
            set_level(overrange[i]);
            repeat (4) next_sample();
        end
        report(part);

        // one bubble at every position, inside the ones, inside the zeros and next to the edge
        for (int position = 1; position <= 31; position++) begin
            part = $sformatf("bubble at %0d", position);
            force_bubble(position, 31);
            force_bubble(position, 0);
            if (position <= 30) force_bubble(position, position + 1);
            if (position >= 2) force_bubble(position, position - 2);
        end
        report("bubbles");

        // pd raised and released at every phase of the clock, with a sine running
        for (int phase = 0; phase < PHASES; phase++) begin
            part = $sformatf("sleep at phase %0d of %0d", phase, PHASES);
            fork
                begin
                    sleep_and_wake(phase * PERIOD / PHASES + 37.0, 3);
                    repeat (wake_cycles + 6) @(posedge clk);
                end
                run_sine(wake_cycles + 11, 3.0, 32.0, 0.33);
            join
        end
        report("sleep at every phase");

        if (counting_wake || longest_wake == 0) begin
            failures++;
            $display("logic: FAIL valid did not rise after the last wake");
        end
        $display("logic: %0d checks, valid %0d to %0d host clocks after pd fell", checks, shortest_wake,
                 longest_wake);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
