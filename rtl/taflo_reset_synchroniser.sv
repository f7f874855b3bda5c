// ----------------------------------------------------------------------------
// taflo_reset_synchroniser.sv  Asynchronous assert, synchronous release of reset
// ----------------------------------------------------------------------------

module taflo_reset_synchroniser (
    input  logic clock,
    input  logic reset_n,
    output logic reset_n_synchronised
);

    logic [1:0] stages;

    // Two stages, cleared at once by reset
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};
    end

    assign reset_n_synchronised = stages[1];

endmodule
