// natwakeflash real-number model
`timescale 1ps / 1fs

module nwf_model (
    input  real        vinp, vinn,
    input  logic       clk, pd,
    input  logic [3:0] trim,
    output logic [4:0] dout,
    output logic       valid
);

    localparam int  CODES = 16;
    localparam int  POINTS = 32;
    localparam real DECISION_DELAY = 1000.0;
    localparam real PICOSECOND = 1e-12;

    // tables, each a list of (x, y) points in rising x
    localparam int RON_P = 0;
    localparam int RON_N = 1;
    localparam int HELD_ERROR = 2;
    localparam int SLICE_OFFSET = 3;
    localparam int TABLES = 4;

    // parameters of the corner
    real source_resistance;
    real capacitance_p, capacitance_n;
    real aperture_delay;
    real table_x [0:TABLES-1][0:POINTS-1];
    real table_y [0:TABLES-1][0:POINTS-1];
    int  table_size [0:TABLES-1];
    real tap [0:CODES-1][1:31];
    bit  tap_given [0:CODES-1][1:31];

    // offsets of this die
    real offset_sigma;
    int  offset_seed;
    int unsigned random_state;
    real random_offset [1:31];

    // state read by testbenches
    real threshold [1:31];
    real held;
    logic [31:1] therm;

    real hold_p, hold_n;
    real input_p, input_n;
    real last_update;
    logic tracking;
    logic trk;
    logic [31:1] decided;
    logic loaded;
    wire clock = clk & ~pd;

    // interpolate a table linearly, holding its end values outside it
    function real lookup(input int table_index, input real x);
        int last;
        real fraction;
        last = table_size[table_index] - 1;
        if (x <= table_x[table_index][0]) return table_y[table_index][0];
        if (x >= table_x[table_index][last]) return table_y[table_index][last];
        for (int i = 0; i < last; i++) begin
            if (x <= table_x[table_index][i + 1]) begin
                fraction = (x - table_x[table_index][i]) / (table_x[table_index][i + 1] - table_x[table_index][i]);
                return table_y[table_index][i] + fraction * (table_y[table_index][i + 1] - table_y[table_index][i]);
            end
        end
        return table_y[table_index][last];
    endfunction

    function void append(input int table_index, input real x, input real y, input string line);
        int size;
        size = table_size[table_index];
        if (size == POINTS) $fatal(1, "nwf_model: more than %0d points in: %s", POINTS, line);
        if (size > 0 && x <= table_x[table_index][size - 1])
            $fatal(1, "nwf_model: points must rise in x: %s", line);
        table_x[table_index][size] = x;
        table_y[table_index][size] = y;
        table_size[table_index] = size + 1;
    endfunction

    // read the parameter file
    task load_parameters();
        string path, line, key, side, extra;
        integer file, count, code, index, number;
        real x, y;
        bit given_source, given_aperture, given_p, given_n;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "nwf_model: no +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "nwf_model: cannot open %s", path);
        for (int t = 0; t < TABLES; t++) table_size[t] = 0;
        for (int c = 0; c < CODES; c++)
            for (int k = 1; k <= 31; k++) tap_given[c][k] = 0;
        {given_source, given_aperture, given_p, given_n} = '0;

        // check the title line that names the format
        if ($fgets(line, file) <= 0 || line.substr(0, 24) != "# nwf_model parameters v1")
            $fatal(1, "nwf_model: %s does not start with '# nwf_model parameters v1'", path);

        // read one keyword and its numbers a line; a trailing word fails the count
        number = 1;
        while ($fgets(line, file) > 0) begin
            number++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count <= 0 || key.substr(0, 0) == "#") continue;
            if (key == "source_resistance") begin
                if ($sscanf(line, "%s %f %s", key, x, extra) != 2 || x <= 0.0)
                    $fatal(1, "nwf_model: %s:%0d: expected source_resistance OHMS: %s", path, number, line);
                source_resistance = x;
                given_source = 1;
            end else if (key == "aperture_delay") begin
                if ($sscanf(line, "%s %f %s", key, x, extra) != 2 || x < 0.0 || x > 2e-9)
                    $fatal(1, "nwf_model: %s:%0d: expected aperture_delay SECONDS: %s", path, number, line);
                aperture_delay = x;
                given_aperture = 1;
            end else if (key == "hold_capacitance") begin
                if ($sscanf(line, "%s %s %f %s", key, side, x, extra) != 3 || x <= 0.0 || !(side == "p" || side == "n"))
                    $fatal(1, "nwf_model: %s:%0d: expected hold_capacitance p|n FARADS: %s", path, number, line);
                if (side == "p") begin capacitance_p = x; given_p = 1; end
                else begin capacitance_n = x; given_n = 1; end
            end else if (key == "on_resistance") begin
                if ($sscanf(line, "%s %s %f %f %s", key, side, x, y, extra) != 4 || y <= 0.0 || !(side == "p" || side == "n"))
                    $fatal(1, "nwf_model: %s:%0d: expected on_resistance p|n VOLTS OHMS: %s", path, number, line);
                append(side == "p" ? RON_P : RON_N, x, y, line);
            end else if (key == "held_error") begin
                if ($sscanf(line, "%s %f %f %s", key, x, y, extra) != 3)
                    $fatal(1, "nwf_model: %s:%0d: expected held_error VOLTS VOLTS: %s", path, number, line);
                append(HELD_ERROR, x, y, line);
            end else if (key == "slice_offset") begin
                if ($sscanf(line, "%s %d %f %s", key, index, y, extra) != 3 || index < 16 || index > 31)
                    $fatal(1, "nwf_model: %s:%0d: expected slice_offset POSITION(16..31) VOLTS: %s", path, number, line);
                append(SLICE_OFFSET, index, y, line);
            end else if (key == "tap") begin
                if ($sscanf(line, "%s %d %d %f %s", key, code, index, y, extra) != 4
                    || code < 0 || code >= CODES || index < 1 || index > 31)
                    $fatal(1, "nwf_model: %s:%0d: expected tap CODE(0..15) INDEX(1..31) VOLTS: %s", path, number, line);
                if (tap_given[code][index]) $fatal(1, "nwf_model: %s:%0d: tap given twice: %s", path, number, line);
                tap[code][index] = y;
                tap_given[code][index] = 1;
            end else begin
                $fatal(1, "nwf_model: %s:%0d: unknown keyword %s", path, number, key);
            end
        end
        $fclose(file);

        // refuse an incomplete set
        if (!(given_source && given_aperture && given_p && given_n))
            $fatal(1, "nwf_model: %s lacks source_resistance, aperture_delay or a hold_capacitance", path);
        if (table_size[RON_P] < 2 || table_size[RON_N] < 2 || table_size[HELD_ERROR] < 2)
            $fatal(1, "nwf_model: %s needs two points at least of on_resistance p, on_resistance n and held_error", path);
        if (table_size[SLICE_OFFSET] < 1 || table_x[SLICE_OFFSET][0] != 16.0)
            $fatal(1, "nwf_model: %s needs a slice_offset at position 16", path);
        for (int c = 0; c < CODES; c++)
            for (int k = 1; k <= 31; k++)
                if (!tap_given[c][k]) $fatal(1, "nwf_model: %s lacks tap %0d %0d", path, c, k);
    endtask

    // xorshift32, so that a script can draw the same offsets
    function real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function real normal();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979323846 * uniform();
        return radius * $cos(angle);
    endfunction

    task draw_offsets();
        real sigma_mv;
        integer seed;
        sigma_mv = 0.0;
        seed = 1;
        if ($value$plusargs("offset_sigma_mv=%f", sigma_mv) && sigma_mv < 0.0)
            $fatal(1, "nwf_model: offset sigma %f mV is negative", sigma_mv);
        void'($value$plusargs("offset_seed=%d", seed));
        offset_sigma = sigma_mv * 1e-3;
        offset_seed = seed;

        // mix the seed so that neighbouring seeds start far apart, then skip the first draws
        random_state = 32'(seed) * 32'd2654435761 + 32'h9e3779b9;
        if (random_state == 0) random_state = 1;
        repeat (8) void'(uniform());
        for (int k = 1; k <= 31; k++) random_offset[k] = offset_sigma * normal();
    endtask

    // The part of a slice's offset that changes with position is odd about slice 16, because
    // slice 32 - k is slice k with its two input pairs and the input's sign swapped.
    function real systematic_offset(input int k);
        real centre;
        centre = lookup(SLICE_OFFSET, 16.0);
        if (k >= 16) return lookup(SLICE_OFFSET, k);
        return 2.0 * centre - lookup(SLICE_OFFSET, 32 - k);
    endfunction

    // comparator k decides 1 when vinp - vinn exceeds V(t_k) - V(t_32-k) and its offsets
    function void set_thresholds();
        for (int k = 1; k <= 31; k++)
            threshold[k] = tap[trim][k] - tap[trim][32 - k] + systematic_offset(k) + random_offset[k];
    endfunction

    function real time_constant(input int table_index, input real level, input real capacitance);
        return (source_resistance + lookup(table_index, level)) * capacitance;
    endfunction

    // each hold node follows its pin as dv/dt = (vin - v) / ((r_source + r_on(vin)) c_hold),
    // with the pin taken as constant since its last change
    function void track_to_now();
        real span;
        span = ($realtime - last_update) * PICOSECOND;
        if (tracking && span > 0.0) begin
            hold_p = input_p + (hold_p - input_p) * $exp(-span / time_constant(RON_P, input_p, capacitance_p));
            hold_n = input_n + (hold_n - input_n) * $exp(-span / time_constant(RON_N, input_n, capacitance_n));
        end
        last_update = $realtime;
        input_p = vinp;
        input_n = vinn;
    endfunction

    initial begin
        loaded = 0;
        tracking = 0;
        trk = 0;
        decided = '0;
        held = 0.0;
        hold_p = 1.0;
        hold_n = 1.0;
        input_p = 1.0;
        input_n = 1.0;
        last_update = 0.0;
        load_parameters();
        draw_offsets();
        set_thresholds();
        loaded = 1;
        $display("nwf_model: offset sigma %0.3f mV, seed %0d, aperture %0.1f ps, hold %0.3f and %0.3f pF",
                 offset_sigma * 1e3, offset_seed, aperture_delay * 1e12, capacitance_p * 1e12, capacitance_n * 1e12);
    end

    always @(trim) if (loaded) set_thresholds();

    // integrate only while tracking, because a testbench may move the pins in fine steps
    always @(vinp or vinn) begin
        if (tracking) track_to_now();
        else begin
            last_update = $realtime;
            input_p = vinp;
            input_n = vinn;
        end
    end

    // track from the falling clock edge to the aperture after the rising one
    always @(negedge clock) begin
        if (!pd) begin
            track_to_now();
            tracking = 1;
            trk = 1;
        end
    end

    always @(posedge clock) begin
        #(aperture_delay / PICOSECOND);
        track_to_now();
        tracking = 0;
        trk = 0;
    end

    // open the switches at once in power-down, where the latches do not fire
    always @(posedge pd) begin
        track_to_now();
        tracking = 0;
        trk = 0;
    end

    // sample at the aperture, add the array's kick, and decide
    always @(negedge trk) begin : decide
        logic [31:1] next;
        if (!pd) begin
            held = hold_p - hold_n;
            held = held + lookup(HELD_ERROR, held);
            for (int k = 1; k <= 31; k++) next[k] = held > threshold[k];
            decided <= #(DECISION_DELAY) next;
        end
    end

    assign therm = decided;

    // the output logic as it is built
    nwf_logic logic_core (
        .clk  (clock),
        .pd   (pd),
        .therm(therm),
        .dout (dout),
        .valid(valid)
    );

endmodule
