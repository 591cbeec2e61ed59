`timescale 1ns / 1ps

module modulator (
    input  logic       clk,
    input  logic       rst,
    input  real        x,
    output logic [6:0] t,
    output logic       dclk
);

    localparam real RATE = 640.0e3;
    localparam real PI = 3.14159265358979323846;
    localparam real STROBE = 200.0;
    localparam real DCLK_DELAY = 10.0;
    localparam int POINTS = 64;
    localparam int ITERATIONS = 20;
    localparam real TOLERANCE = 1.0e-12;
    localparam real BAND_LOW = 1.0;
    localparam real BAND_HIGH = 5.0e3;
    // flicker stages two a decade from 0.1 Hz to 100 kHz, a decade past each band edge
    localparam int STAGES = 13;
    localparam real LOWEST_CORNER = 0.1;
    localparam real STAGES_A_DECADE = 2.0;
    // $dist_normal draws whole numbers, so each draw has a deviation of NORMAL_SCALE and is scaled down
    localparam int NORMAL_SCALE = 100_000_000;
    localparam int KTC = 0;
    localparam int THERMAL = 1;
    localparam int FLICKER = 2;

    // parameters, indexed by integrator 1 and 2
    real cs[1:2], cf[1:2], cp[1:2], cdac[1:2];
    real q[1:2][14];
    real curve_v[1:2][POINTS], curve_gain[1:2][POINTS];
    int  points[1:2];
    real settle[1:2], clip[1:2];
    real trips[7];
    real ktc_rms, thermal_rms, flicker_rms;
    int  seed;

    // loop state
    real v1 = 0.0;
    real v2 = 0.0;
    real noise = 0.0;
    real sample, v1_sampled;

    real charges[1:2][128];
    integer ktc_stream, thermal_stream, flicker_stream;
    real flicker_pole[STAGES], flicker_drive[STAGES], flicker_state[STAGES];

    initial dclk = 1'b0;

    // parameter file

    int  fd, count;
    real values[POINTS];

    // reads the next line, which must be "name count values..."; a size of 0 takes 1 to POINTS values
    task automatic field(input string want, input int size);
        string name;
        if ($fscanf(fd, "%s %d", name, count) != 2)
            $fatal(1, "modulator: parameter '%s' is missing", want);
        if (name != want)
            $fatal(1, "modulator: found parameter '%s' where '%s' belongs", name, want);
        if ((size > 0 && count != size) || count < 1 || count > POINTS)
            $fatal(1, "modulator: parameter '%s' has %0d values", name, count);
        for (int i = 0; i < count; i++)
            if ($fscanf(fd, "%f", values[i]) != 1)
                $fatal(1, "modulator: value %0d of '%s' is not a number", i, name);
    endtask

    task automatic stage(input int n);
        string suffix;
        suffix = n == 1 ? "1" : "2";
        field({"cs", suffix}, 1);
        cs[n] = values[0];
        field({"cf", suffix}, 1);
        cf[n] = values[0];
        field({"cp", suffix}, 1);
        cp[n] = values[0];
        field({"cdac", suffix}, 1);
        cdac[n] = values[0];
        field({"q", suffix}, 14);
        for (int j = 0; j < 14; j++) q[n][j] = values[j];
        field({"gain", suffix, "_v"}, 0);
        points[n] = count;
        for (int i = 0; i < count; i++) curve_v[n][i] = values[i];
        field({"gain", suffix}, points[n]);
        for (int i = 0; i < count; i++) curve_gain[n][i] = values[i];
        field({"settle", suffix}, 1);
        settle[n] = values[0];
        field({"clip", suffix}, 1);
        clip[n] = values[0];
        if (cf[n] <= 0.0)
            $fatal(1, "modulator: cf%s must be positive", suffix);
    endtask

    task automatic load(input string path);
        string rest;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "modulator: no parameter file %s", path);
        stage(1);
        stage(2);
        field("trips", 7);
        for (int i = 0; i < 7; i++) trips[i] = values[i];
        field("ktc_rms", 1);
        ktc_rms = values[0];
        field("thermal_rms", 1);
        thermal_rms = values[0];
        field("flicker_rms", 1);
        flicker_rms = values[0];
        field("seed", 1);
        seed = int'(values[0]);
        if ($fscanf(fd, "%s", rest) == 1)
            $fatal(1, "modulator: unexpected '%s' after the last parameter", rest);
        $fclose(fd);

        ktc_stream = scramble(seed, KTC);
        thermal_stream = scramble(seed, THERMAL);
        flicker_stream = scramble(seed, FLICKER);
        flicker_bank();
        dac_charges();
        quantize();
    endtask

    // noise

    // each kind of noise has its own stream, started from a scrambled seed so that the streams are unrelated
    function automatic integer scramble(input int base, input int kind);
        logic [63:0] z;
        z = 64'(base) * 64'h9E3779B97F4A7C15 + 64'(kind);
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return integer'(z[31:0]);
    endfunction

    // Every stage is a first-order recursion of equal variance, and its power between the band edges has a
    // closed form. Their sum sets the variance, so that the bank holds flicker_rms^2 from 1 Hz to 5 kHz.
    task automatic flicker_bank;
        real corner, ratio, spread, variance;
        spread = 0.0;
        for (int j = 0; j < STAGES; j++) begin
            corner = LOWEST_CORNER * $pow(10.0, j / STAGES_A_DECADE);
            flicker_pole[j] = $exp(-2.0 * PI * corner / RATE);
            ratio = (1.0 + flicker_pole[j]) / (1.0 - flicker_pole[j]);
            spread += 2.0 / PI * ($atan(ratio * $tan(PI * BAND_HIGH / RATE))
                                  - $atan(ratio * $tan(PI * BAND_LOW / RATE)));
        end
        variance = flicker_rms * flicker_rms / spread;

        // start in the stationary state, so the record has no turn-on transient
        for (int j = 0; j < STAGES; j++) begin
            flicker_drive[j] = $sqrt((1.0 - flicker_pole[j] * flicker_pole[j]) * variance) / NORMAL_SCALE;
            flicker_state[j] = $sqrt(variance) * $dist_normal(flicker_stream, 0, NORMAL_SCALE) / NORMAL_SCALE;
        end
    endtask

    function automatic real input_noise;
        real sum;
        sum = 0.0;
        if (ktc_rms > 0.0)
            sum += ktc_rms * $dist_normal(ktc_stream, 0, NORMAL_SCALE) / NORMAL_SCALE;
        if (thermal_rms > 0.0)
            sum += thermal_rms * $dist_normal(thermal_stream, 0, NORMAL_SCALE) / NORMAL_SCALE;
        if (flicker_rms > 0.0)
            for (int j = 0; j < STAGES; j++) begin
                flicker_state[j] = flicker_pole[j] * flicker_state[j]
                                   + flicker_drive[j] * $dist_normal(flicker_stream, 0, NORMAL_SCALE);
                sum += flicker_state[j];
            end
        return sum;
    endfunction

    // loop

    function automatic real gain(input int n, input real v);
        int last;
        last = points[n] - 1;
        if (v <= curve_v[n][0]) return curve_gain[n][0];
        if (v >= curve_v[n][last]) return curve_gain[n][last];
        for (int i = 1; i <= last; i++)
            if (v <= curve_v[n][i])
                return curve_gain[n][i - 1] + (curve_gain[n][i] - curve_gain[n][i - 1])
                       * (v - curve_v[n][i - 1]) / (curve_v[n][i] - curve_v[n][i - 1]);
        return curve_gain[n][last];
    endfunction

    // charge that the DAC units deliver in phi2 for every thermometer word, s_i = +1 where t_i is high;
    // unit j and unit j + 7 follow t[j]
    task automatic dac_charges;
        for (int n = 1; n <= 2; n++)
            for (int word = 0; word < 128; word++) begin
                charges[n][word] = 0.0;
                for (int j = 0; j < 14; j++)
                    charges[n][word] += (word[j % 7] ? 1.0 : -1.0) * q[n][j];
            end
    endtask

    // charge balance at the summing node with vx = -v / A(v), zero at the new output
    function automatic real balance(input int n, input real v_old, input real charge, input real v);
        return cf[n] * (v - v_old) + (cf[n] + cp[n] + cs[n] + cdac[n]) * v / gain(n, v)
               - charge - (cf[n] + cp[n]) * v_old / gain(n, v_old);
    endfunction

    // the balance rises with v, so a bracket around the root always exists
    function automatic real bisect(input int n, input real v_old, input real charge);
        real low, high, middle, width;
        width = 1.0;
        low = v_old + charge / cf[n] - width;
        high = v_old + charge / cf[n] + width;
        for (int i = 0; balance(n, v_old, charge, low) > 0.0 || balance(n, v_old, charge, high) < 0.0; i++) begin
            if (i == ITERATIONS)
                $fatal(1, "modulator: integrator %0d has no output that balances its charge", n);
            width *= 2.0;
            low -= width;
            high += width;
        end
        while (high - low > TOLERANCE) begin
            middle = 0.5 * (low + high);
            if (balance(n, v_old, charge, middle) > 0.0) high = middle;
            else low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real integrate(input int n, input real v_old, input real charge);
        real held, total, vx_old, v_new, v_next;
        bit  converged;
        held = cf[n] + cp[n];
        total = held + cs[n] + cdac[n];
        vx_old = -v_old / gain(n, v_old);
        v_new = v_old + charge / cf[n];
        converged = 1'b0;
        for (int i = 0; i < ITERATIONS && !converged; i++) begin
            v_next = v_old + (charge + total * (-v_new / gain(n, v_new)) - held * vx_old) / cf[n];
            converged = v_next - v_new <= TOLERANCE && v_new - v_next <= TOLERANCE;
            v_new = v_next;
        end

        // A gain that falls steeply near the swing limit makes the iteration diverge. Bisection then solves
        // the same balance.
        if (!converged)
            v_new = bisect(n, v_old, charge);

        // incomplete settling, then the output swing
        v_new = v_old + (1.0 - settle[n]) * (v_new - v_old);
        if (v_new > clip[n]) v_new = clip[n];
        if (v_new < -clip[n]) v_new = -clip[n];
        return v_new;
    endfunction

    task automatic quantize;
        for (int i = 0; i < 7; i++)
            t[i] = v2 > trips[i];
    endtask

    // phi1: the input noise of this sample is drawn, and the comparators strobe on the held v2. They keep
    // strobing in reset, so t then holds the decision on v2 = 0 (code 3 with ideal thresholds).
    always @(posedge clk) begin
        dclk = 1'b0;
        noise = input_noise();
        #STROBE quantize();
    end

    // phi2: integrator 1 takes the sampled input, integrator 2 the v1 sampled in phi1
    always @(negedge clk) begin
        sample = x + noise;
        v1_sampled = v1;
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
        end else begin
            v1 = integrate(1, v1, cs[1] * sample - charges[1][t]);
            v2 = integrate(2, v2, cs[2] * v1_sampled - charges[2][t]);
        end
        // unlike the chip's, this dclk keeps running in reset, because the decimator resets synchronously
        #DCLK_DELAY dclk = 1'b1;
    end

endmodule
