`timescale 1ns / 1ps

module bench;

    localparam real RATE = 640.0e3;
    localparam real HALF_PERIOD = 781.25;
    localparam real PI = 3.14159265358979323846;
    // states and codes are read after the strobe, before phi2 integrates
    localparam real READ_DELAY = 600.0;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real x = 0.0;
    logic [6:0] t;
    logic dclk;
    logic signed [18:0] word;
    logic valid;

    modulator modulator (
        .clk (clk),
        .rst (rst),
        .x   (x),
        .t   (t),
        .dclk(dclk)
    );

    decimator decimator (
        .clk  (dclk),
        .reset(rst),
        .t    (t),
        .word (word),
        .valid(valid)
    );

    always #HALF_PERIOD clk = ~clk;

    string params, codes_path, words_path, states_path, noise_path;
    int clocks, reset_clocks, words;
    real dc, amplitude, frequency, start;
    int codes_fd = 0;
    int words_fd = 0;
    int states_fd = 0;
    int noise_fd = 0;

    function automatic int open(input string path);
        int fd;
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "bench: cannot write %s", path);
        return fd;
    endfunction

    function automatic int count_ones(input logic [6:0] bits);
        if ($isunknown(bits))
            $fatal(1, "bench: t is %b", bits);
        return $countones(bits);
    endfunction

    // a word registered at dclk is written at the end of its phi2
    always @(posedge clk)
        if (valid === 1'b1 && words_fd != 0) begin
            $fdisplay(words_fd, "%0d", word);
            words++;
        end

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "bench: no +params=FILE");
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
            $fatal(1, "bench: no +clocks=N of at least 1");
        if (!$value$plusargs("reset_clocks=%d", reset_clocks))
            reset_clocks = 4;
        if (reset_clocks < 1)
            $fatal(1, "bench: +reset_clocks must be at least 1");
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("start=%f", start)) start = 0.0;
        if ($value$plusargs("codes=%s", codes_path)) codes_fd = open(codes_path);
        if ($value$plusargs("words=%s", words_path)) words_fd = open(words_path);
        if ($value$plusargs("states=%s", states_path)) states_fd = open(states_path);
        if ($value$plusargs("noise=%s", noise_path)) noise_fd = open(noise_path);
        words = 0;

        modulator.load(params);

        // clock n = 0 is the first after reset: its strobe decides on v2 = 0 and its phi2 takes x[0]
        for (int n = -reset_clocks; n < clocks; n++) begin
            @(posedge clk);
            #1;
            rst = n < 0;
            // the sine's zero phase falls at clock start, a fraction of a clock allowed; before it, dc alone
            x = n >= start ? dc + amplitude * $sin(2.0 * PI * frequency * (n - start) / RATE) : dc;
            #(READ_DELAY);
            if (n >= 0) begin
                if (codes_fd != 0) $fdisplay(codes_fd, "%0d", count_ones(t));
                if (states_fd != 0) $fdisplay(states_fd, "%.12e %.12e", modulator.v1, modulator.v2);
                if (noise_fd != 0) $fdisplay(noise_fd, "%.12e", modulator.noise);
            end
        end
        @(posedge clk);
        #1;

        if (codes_fd != 0) $fclose(codes_fd);
        if (words_fd != 0) $fclose(words_fd);
        if (states_fd != 0) $fclose(states_fd);
        if (noise_fd != 0) $fclose(noise_fd);
        $display("bench: %0d clocks, %0d words", clocks, words);
        $finish;
    end

endmodule
