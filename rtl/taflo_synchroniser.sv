// ----------------------------------------------------------------------------
// taflo_synchroniser.sv  Two-flop synchroniser of one asynchronous input
// ----------------------------------------------------------------------------

module taflo_synchroniser #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clock,
    input  logic reset_n,
    input  logic data,
    output logic data_synchronised
);

    logic [1:0] stages;

    // Two stages
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            stages <= {2{RESET_VALUE}};
        else
            stages <= {stages[0], data};
    end

    assign data_synchronised = stages[1];

endmodule
