// ----------------------------------------------------------------------------
// taflo_window.sv  Settle wait and VCO cycle count over reference periods
// ----------------------------------------------------------------------------
// A start comes with a reference rising edge and a new trial code. The
// window waits SETTLE_PERIODS reference periods for the loop to settle, then
// counts clock cycles from that rising edge to the COUNT_PERIODS-th after it.
// The count starts at one on the opening edge, so at the closing edge it
// holds the number of clock edges between the two, which can be one more
// with the window's phase against the clock. It saturates, so a ring above
// the counter's reach reads as its top value and never wraps.

module taflo_window #(
    parameter int SETTLE_PERIODS = 2,
    parameter int COUNT_PERIODS  = 4,
    parameter int COUNT_WIDTH    = 11
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic                   clear,
    input  logic                   start,
    input  logic                   reference_rise,
    output logic [COUNT_WIDTH-1:0] count,
    output logic                   ready
);

    localparam int EDGE_WIDTH = $clog2(SETTLE_PERIODS + COUNT_PERIODS + 1);
    localparam logic [COUNT_WIDTH-1:0] COUNT_TOP = '1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    state_t                state;
    logic [EDGE_WIDTH-1:0] edges;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            edges <= '0;
            count <= '0;
            ready <= 1'b0;
        end else if (clear) begin
            state <= IDLE;
            edges <= '0;
            count <= '0;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            case (state)
                // Wait for a start
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        edges <= '0;
                    end
                end

                // Settle wait, whole reference periods
                SETTLE: begin
                    if (reference_rise) begin
                        if (edges == EDGE_WIDTH'(SETTLE_PERIODS - 1)) begin
                            state <= COUNT;
                            edges <= '0;
                            count <= COUNT_WIDTH'(1);
                        end else begin
                            edges <= edges + 1'b1;
                        end
                    end
                end

                // Count window, saturating
                COUNT: begin
                    if (reference_rise && edges == EDGE_WIDTH'(COUNT_PERIODS - 1)) begin
                        state <= IDLE;
                        ready <= 1'b1;
                    end else begin
                        if (reference_rise)
                            edges <= edges + 1'b1;
                        if (count != COUNT_TOP)
                            count <= count + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
