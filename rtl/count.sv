// thermometer count of the quantizer output as the signed level 2k - 7
module count (
    input  logic [6:0]        t,
    output logic signed [3:0] level
);

    logic [2:0] ones;

    always_comb begin
        ones = '0;
        for (int i = 0; i < 7; i++)
            ones = ones + 3'(t[i]);
        level = 4'($signed({1'b0, ones, 1'b0}) - 5'sd7);
    end

endmodule
