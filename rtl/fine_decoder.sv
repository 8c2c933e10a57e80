// Fine code split into DAC thermometer and binary lines.

module fine_decoder (
    input  logic [9:0]  fine,
    output logic [30:0] therm,
    output logic [4:0]  binary
);

    logic [4:0] segments;

    assign segments = fine[9:5];

    always_comb begin
        for (int line = 0; line < 31; line++)
            therm[line] = segments > 5'(line);
    end

    assign binary = fine[4:0];

endmodule
