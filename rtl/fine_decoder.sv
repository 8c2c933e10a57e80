// Fine DAC lines registered from the next fine code.

module fine_decoder #(
    parameter logic [9:0] FINE_RESET = 10'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  fine_next,
    output logic [30:0] therm,
    output logic [4:0]  binary
);

    function automatic logic [30:0] thermometer(input logic [4:0] segments);
        for (int line = 0; line < 31; line++)
            thermometer[line] = segments > 5'(line);
    endfunction

    // Every line comes from one flop on the falling edge, so a code step
    // reaches the DAC in one piece.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= thermometer(FINE_RESET[9:5]);
            binary <= FINE_RESET[4:0];
        end else begin
            therm <= thermometer(fine_next[9:5]);
            binary <= fine_next[4:0];
        end
    end

endmodule
