// sinc3 decimator by 32. The integrators wrap, which the combs undo exactly because the word holds the
// whole output range: 7 * 32^3 = 229376 < 2^18.
module sinc3 #(
    parameter int WIDTH = 19,
    parameter int RATIO = 32
) (
    input  logic                    clk,
    input  logic                    reset,
    input  logic signed [3:0]       in,
    output logic signed [WIDTH-1:0] word,
    output logic                    valid
);

    localparam int PHASE_BITS = $clog2(RATIO);

    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [PHASE_BITS-1:0]   phase;

    // integrators at the modulator clock
    always_ff @(posedge clk) begin
        if (reset) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(in);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // combs at the output rate
    assign comb1 = integ3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk) begin
        if (reset) begin
            phase       <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            word        <= '0;
            valid       <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            valid <= 1'b0;
            if (phase == PHASE_BITS'(RATIO - 1)) begin
                comb1_delay <= integ3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                word        <= comb3;
                valid       <= 1'b1;
            end
        end
    end

endmodule
