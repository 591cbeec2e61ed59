// the decimator against a direct convolution by the sinc3 kernel, with a reset in mid-stream
`timescale 1ns / 1ps

module decimator_tb;

    localparam int RATIO = 32;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    // integ2 and integ3 each add a clock, and the combs read integ3 as it stood before the strobe's edge,
    // so word m ends on the input of clock 32m + 28 after reset, three clocks before its strobe
    localparam int LATENCY = 3;
    localparam real PERIOD = 1562.5;
    localparam int START_CLOCKS = 4;
    localparam int UNKNOWN_CLOCKS = 3;
    localparam int RESET_CLOCKS = 5;
    localparam int MAX_CODES = 1 << 20;
    localparam int REPORTED = 10;

    logic               clk = 1'b0;
    logic               reset = 1'b1;
    logic [6:0]         t = 'x;
    logic signed [18:0] word;
    logic               valid;

    decimator dut (
        .clk  (clk),
        .reset(reset),
        .t    (t),
        .word (word),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    int kernel[TAPS];
    int codes[MAX_CODES];
    int code_count;
    int levels[MAX_CODES + UNKNOWN_CLOCKS];
    int since;
    logic running;
    int words;
    int failures;
    int unknown_outputs;

    // kernel as three boxes of RATIO ones convolved
    function automatic void make_kernel();
        int sum;
        for (int i = 0; i < TAPS; i++)
            kernel[i] = i < RATIO ? 1 : 0;
        for (int stage = 1; stage < 3; stage++)
            for (int i = TAPS - 1; i >= 0; i--) begin
                sum = 0;
                for (int j = 0; j < RATIO; j++)
                    if (i - j >= 0)
                        sum += kernel[i - j];
                kernel[i] = sum;
            end
        sum = 0;
        for (int i = 0; i < TAPS; i++)
            sum += kernel[i];
        if (sum != RATIO ** 3 || kernel[0] != 1 || kernel[TAPS - 1] != 1 || kernel[TAPS / 2] != 768)
            $fatal(1, "error: the sinc3 kernel sums to %0d with middle tap %0d, expected %0d and 768",
                   sum, kernel[TAPS / 2], RATIO ** 3);
    endfunction

    function automatic longint expected_word(int index);
        longint sum = 0;
        int newest = RATIO * index + RATIO - 1 - LATENCY;
        for (int j = 0; j < TAPS; j++)
            if (newest - j >= 0)
                sum += longint'(kernel[j]) * levels[newest - j];
        return sum;
    endfunction

    task automatic take_line(string path, int line_number, int digits, int first);
        if (digits > 0) begin
            if (digits != 1 || first < "0" || first > "7")
                $fatal(1, "error: %s line %0d is no count from 0 to 7", path, line_number);
            if (code_count == MAX_CODES)
                $fatal(1, "error: %s holds more than %0d codes", path, MAX_CODES);
            codes[code_count++] = first - "0";
        end
    endtask

    // one count a line, 0 to 7; read a character at a time, because Icarus 12 has no $fgets to a string
    task automatic read_codes(string path);
        int file;
        int line_number = 1;
        int digits = 0;
        int first = 0;
        int character;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open codes file %s", path);
        code_count = 0;
        character = $fgetc(file);
        while (character != -1) begin
            if (character == "\n") begin
                take_line(path, line_number, digits, first);
                line_number++;
                digits = 0;
            end else if (character > " ") begin
                if (digits == 0)
                    first = character;
                digits++;
            end
            character = $fgetc(file);
        end
        take_line(path, line_number, digits, first);
        $fclose(file);
    endtask

    function automatic logic [6:0] thermometer(int count);
        return 7'((1 << count) - 1);
    endfunction

    task automatic report(string message);
        if (failures + unknown_outputs <= REPORTED)
            $display("mismatch at %t: %s", $realtime, message);
    endtask

    // outputs just after each edge against the reference
    task automatic check_outputs(logic in_reset);
        logic due;
        longint expected;

        if ($isunknown(valid) || $isunknown(word)) begin
            unknown_outputs++;
            report($sformatf("unknown output, valid %b word %b", valid, word));
        end

        due = !in_reset && since > 0 && since % RATIO == 0;
        if (due) begin
            words++;
            expected = expected_word(since / RATIO - 1);
            if (valid !== 1'b1) begin
                failures++;
                report($sformatf("valid %b where word %0d falls due", valid, since / RATIO - 1));
            end else if ($isunknown(word) || longint'(word) != expected) begin
                failures++;
                report($sformatf("word %0d after reset is %0d, expected %0d", since / RATIO - 1, word, expected));
            end
        end else if (valid !== 1'b0) begin
            failures++;
            report($sformatf("valid %b %0d clocks after reset, where no word falls due", valid, since));
        end
    endtask

    task automatic clock_in(logic assert_reset, logic [6:0] bits, int level);
        @(negedge clk);
        reset = assert_reset;
        t = bits;
        @(posedge clk);
        if (assert_reset) begin
            since = 0;
            running = 1'b1;
        end else begin
            levels[since++] = level;
        end
        #1;
        if (running)
            check_outputs(assert_reset);
    endtask

    initial begin
        string path;
        int reset_at;

        $timeformat(-6, 3, " us", 0);
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "error: no +codes=FILE");
        if (!$value$plusargs("reset_at=%d", reset_at))
            $fatal(1, "error: no +reset_at=CLOCK");
        make_kernel();
        read_codes(path);
        if (reset_at < 1 || reset_at >= code_count)
            $fatal(1, "error: reset at clock %0d lies outside the %0d codes", reset_at, code_count);
        for (int i = 1; i <= UNKNOWN_CLOCKS; i++)
            if ((reset_at + i) % RATIO == 0)
                $fatal(1, "error: reset at clock %0d leaves a word due among the unknown inputs", reset_at);

        words = 0;
        failures = 0;
        unknown_outputs = 0;
        since = 0;
        running = 1'b0;

        // start from the unknown state of power-up
        for (int i = 0; i < START_CLOCKS; i++)
            clock_in(1'b1, 'x, 0);
        for (int i = 0; i < reset_at; i++)
            clock_in(1'b0, thermometer(codes[i]), 2 * codes[i] - 7);

        // unknown inputs fill the filter before the reset, which must clear all of it
        for (int i = 0; i < UNKNOWN_CLOCKS; i++)
            clock_in(1'b0, 'x, 0);
        for (int i = 0; i < RESET_CLOCKS; i++)
            clock_in(1'b1, 'x, 0);
        for (int i = reset_at; i < code_count; i++)
            clock_in(1'b0, thermometer(codes[i]), 2 * codes[i] - 7);

        $display("decimator_tb: codes %0d reset_at %0d words %0d failures %0d unknown_outputs %0d",
                 code_count, reset_at, words, failures, unknown_outputs);
        $finish;
    end

endmodule
