// decimation filter of the modulator output: thermometer count, then sinc3 by 32. clk is dclk, which
// rises after t is valid; reset is synchronous and active high.
module decimator (
    input  logic               clk,
    input  logic               reset,
    input  logic [6:0]         t,
    output logic signed [18:0] word,
    output logic               valid
);

    logic signed [3:0] level;

    count count (
        .t    (t),
        .level(level)
    );

    sinc3 #(
        .WIDTH(19),
        .RATIO(32)
    ) sinc3 (
        .clk  (clk),
        .reset(reset),
        .in   (level),
        .word (word),
        .valid(valid)
    );

endmodule
