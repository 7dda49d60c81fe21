// ---------------------------------------------------------------------------
// wetherm_model.sv    real-number model of front end and modulator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_model (
    input  logic       clk,       // bench clock, 1 MHz
    input  logic [7:0] dem,       // DEM lines from the controller
    input  logic       swap,      // PNP swap state from the controller
    input  logic       int_rst,   // shorts both integrators while high
    output logic       bs,        // comparator decision
    output real        x1,        // first integrator output, differential, V
    output real        x2         // second integrator output, differential, V
);

    localparam real DECIDE_NS    = 35.0;
    localparam real INTEGRATE_NS = 510.0;
    localparam int  PATTERNS     = 16;
    localparam int  NAMES        = 2 * PATTERNS + 11;

    // -----------------------------------------------------------------------
    // Parameters, read from the file named by +model=FILE
    // -----------------------------------------------------------------------

    // Pattern k < 8: line k high, source k feeds Q_L. Pattern 8 + k: line k
    // low, source k feeds Q_R and the other seven feed Q_L.
    real    vbe_l [0:PATTERNS-1];   // Q_L emitter in each DEM pattern, V
    real    vbe_r [0:PATTERNS-1];   // Q_R emitter in the same pattern, V
    real    alpha;            // alpha bank over VBE bank, with mismatch
    real    cu_ci1;           // Cu / C_i1
    real    b;                // C_s2 / C_i2
    real    k;                // C_ff / C_i2
    real    gain1, gain2;     // OTA DC gains, V/V
    real    vos1, vos2;       // OTA input offsets, in series with inp, V
    real    vos_cmp;          // comparator offset, in series with inp, V
    real    noise_in;         // input-referred noise per clock, rms, V
    integer seed;

    string  names [0:NAMES-1];
    bit     found [0:NAMES-1];

    function automatic int name_index(string name);
        for (int index = 0; index < NAMES; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    task automatic store(int index, real value);
        if (index < PATTERNS)
            vbe_l[index] = value;
        else if (index < 2 * PATTERNS)
            vbe_r[index - PATTERNS] = value;
        else
            case (index - 2 * PATTERNS)
                0: alpha    = value;
                1: cu_ci1   = value;
                2: b        = value;
                3: k        = value;
                4: gain1    = value;
                5: gain2    = value;
                6: vos1     = value;
                7: vos2     = value;
                8: vos_cmp  = value;
                9: noise_in = value;
                default: ;
            endcase
    endtask

    initial begin : load
        string  path, line, name;
        integer file, fields, index, number;
        real    value;

        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            names[pattern]            = $sformatf("vbe_l_%0d", pattern);
            names[pattern + PATTERNS] = $sformatf("vbe_r_%0d", pattern);
        end
        names[NAMES-11] = "alpha";   names[NAMES-10] = "cu_ci1";
        names[NAMES-9]  = "b";       names[NAMES-8]  = "k";
        names[NAMES-7]  = "gain1";   names[NAMES-6]  = "gain2";
        names[NAMES-5]  = "vos1";    names[NAMES-4]  = "vos2";
        names[NAMES-3]  = "vos_cmp"; names[NAMES-2]  = "noise_in";
        names[NAMES-1]  = "(unused)";
        foreach (found[index])
            found[index] = 1'b0;
        noise_in = 0.0;
        found[NAMES-2] = 1'b1;  // noise is optional
        found[NAMES-1] = 1'b1;

        if (!$value$plusargs("model=%s", path))
            $fatal(1, "wetherm_model: no parameter file, give +model=FILE");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wetherm_model: cannot open %s", path);

        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line[0] == " ")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "wetherm_model: %s line %0d is not 'name value': %s", path, number, line);
            index = name_index(name);
            if (index < 0 || index == NAMES - 1)
                $fatal(1, "wetherm_model: %s line %0d names an unknown parameter '%s'", path, number, name);
            store(index, value);
            found[index] = 1'b1;
        end
        $fclose(file);

        foreach (found[index])
            if (!found[index])
                $fatal(1, "wetherm_model: %s lacks '%s'", path, names[index]);
        if (gain1 <= 1.0 || gain2 <= 1.0 || cu_ci1 <= 0.0 || alpha <= 0.0 || b <= 0.0 || k <= 0.0)
            $fatal(1, "wetherm_model: %s holds a gain or capacitor ratio out of range", path);
    end

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------

    initial begin
        bs = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
    end

    // A case statement, because a loop over the lines took half of the
    // model's run time in Icarus. A line at x or z reads as no pattern.
    function automatic int state_of(logic [7:0] onehot);
        case (onehot)
            8'b0000_0001: return 0;
            8'b0000_0010: return 1;
            8'b0000_0100: return 2;
            8'b0000_1000: return 3;
            8'b0001_0000: return 4;
            8'b0010_0000: return 5;
            8'b0100_0000: return 6;
            8'b1000_0000: return 7;
            default:      return -1;
        endcase
    endfunction

    // one-hot lines in swap state 0, one-cold in swap state 1
    function automatic int pattern_of(logic [7:0] lines, logic swapped);
        int state;
        if (swapped === 1'b0)
            return state_of(lines);
        if (swapped !== 1'b1)
            return -1;
        state = state_of(~lines);
        return state < 0 ? -1 : state + 8;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // comparator, on x2 as left by the last ph2
    always @(posedge clk)
        bs <= #(DECIDE_NS) (x2 + vos_cmp > 0.0);

    // integrators shorted
    always @(int_rst)
        if (int_rst !== 1'b0) begin
            x1 = 0.0;
            x2 = 0.0;
        end

    // ph2: both integrators take their charge
    always @(posedge clk) begin : integrate
        real charge, x1_old, x2_old, c1, vbe_high, vbe_low;
        int  state;

        #(INTEGRATE_NS);
        if (int_rst === 1'b0) begin
            state = pattern_of(dem, swap);
            if (state < 0)
                $fatal(1, "wetherm_model: DEM lines %b do not fit swap state %b at %t", dem, swap, $time);

            // Input charge in volts at the input plates: alpha dVBE or -VBE,
            // both from the emitter at 7 I_B, which is Q_L in swap state 1.
            // Every right plate switches every clock, so OTA1's offset
            // moves (alpha + 1) Cu whatever bs is.
            vbe_high = swap ? vbe_l[state] : vbe_r[state];
            vbe_low  = swap ? vbe_r[state] : vbe_l[state];
            charge = bs ? -vbe_high : alpha * (vbe_high - vbe_low);
            if (noise_in > 0.0)
                charge += noise_in * gaussian();
            c1 = (alpha + 1.0) * cu_ci1;

            // Finite gain leaves x/A on each summing node, which the
            // sampling capacitors and the held feedback charge then lose.
            x1_old = x1;
            x2_old = x2;
            x1 = (x1_old * (1.0 + 1.0 / gain1) + 2.0 * cu_ci1 * charge + c1 * vos1)
                 / (1.0 + (1.0 + c1) / gain1);
            x2 = (x2_old * (1.0 + (1.0 + k) / gain2) + k * (x1 - x1_old) + b * x1_old + b * vos2)
                 / (1.0 + (1.0 + k + b) / gain2);
        end
    end

endmodule
