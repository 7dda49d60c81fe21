// ---------------------------------------------------------------------------
// wetherm_model.sv    real-number model of front end and modulator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wetherm_model (
    input  logic       clk,       // bench clock, 1 MHz
    input  logic [7:0] dem,       // one-hot DEM state from the controller
    input  logic       int_rst,   // shorts both integrators while high
    output logic       bs,        // comparator decision
    output real        x1,        // first integrator output, differential, V
    output real        x2         // second integrator output, differential, V
);

    localparam real DECIDE_NS    = 35.0;
    localparam real INTEGRATE_NS = 510.0;
    localparam int  NAMES        = 27;

    // -----------------------------------------------------------------------
    // Parameters, read from the file named by +model=FILE
    // -----------------------------------------------------------------------

    real    vbe_l [0:7];      // Q_L emitter while source k feeds it, V
    real    vbe_r [0:7];      // Q_R emitter in the same state, V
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
        if (index < 8)
            vbe_l[index] = value;
        else if (index < 16)
            vbe_r[index - 8] = value;
        else
            case (index)
                16: alpha    = value;
                17: cu_ci1   = value;
                18: b        = value;
                19: k        = value;
                20: gain1    = value;
                21: gain2    = value;
                22: vos1     = value;
                23: vos2     = value;
                24: vos_cmp  = value;
                25: noise_in = value;
                default: ;
            endcase
    endtask

    initial begin : load
        string  path, line, name;
        integer file, fields, index, number;
        real    value;

        for (int state = 0; state < 8; state++) begin
            names[state]     = $sformatf("vbe_l_%0d", state);
            names[state + 8] = $sformatf("vbe_r_%0d", state);
        end
        names[16] = "alpha";  names[17] = "cu_ci1"; names[18] = "b";
        names[19] = "k";      names[20] = "gain1";  names[21] = "gain2";
        names[22] = "vos1";   names[23] = "vos2";   names[24] = "vos_cmp";
        names[25] = "noise_in";
        names[26] = "(unused)";
        foreach (found[index])
            found[index] = 1'b0;
        noise_in = 0.0;
        found[25] = 1'b1;  // noise is optional
        found[26] = 1'b1;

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
            if (index < 0 || index == 26)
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
    // model's run time in Icarus. A line at x or z reads as not one-hot.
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
        real charge, x1_old, x2_old, c1;
        int  state;

        #(INTEGRATE_NS);
        if (int_rst === 1'b0) begin
            state = state_of(dem);
            if (state < 0)
                $fatal(1, "wetherm_model: DEM state %b is not one-hot at %t", dem, $time);

            // Input charge in volts at the input plates: alpha dVBE or -VBE_R.
            // Every right plate switches every clock, so OTA1's offset
            // moves (alpha + 1) Cu whatever bs is.
            charge = bs ? -vbe_r[state] : alpha * (vbe_r[state] - vbe_l[state]);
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
