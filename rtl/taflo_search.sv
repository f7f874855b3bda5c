// ----------------------------------------------------------------------------
// taflo_search.sv  Start-up trim search of the Taflo clock
// ----------------------------------------------------------------------------
// Counts VCO cycles over four reference periods at each trial code, after two
// reference periods for the loop to settle, and finds the code from the MSB.
// A higher code gives a lower frequency, so a bit is kept where 32 times the
// count is at least 15625 (4.000 MHz). Unless the code is 63, the code and
// the code plus one are then counted again and the nearer kept, the upper
// only where it is strictly nearer. Once done the code is held and the clock
// is gated.
//
// With code_select high, code follows code_pins, done is low and the search
// waits at its start. When code_select falls the search starts from the
// first trial code. Raising code_select after done switches code to
// code_pins and lowers done at once. Lowering it again gives back the held
// code and done, because the gated clock no longer sees code_select.

module taflo_search (
    input  logic       clock,
    input  logic       reference,
    input  logic       reset_n,
    input  logic       code_select,
    input  logic [5:0] code_pins,
    output logic [5:0] code,
    output logic       done
);

    localparam int COUNT_WIDTH    = 11;     // 2047 cycles, 16.7 MHz over the window
    localparam int SETTLE_PERIODS = 2;
    localparam int COUNT_PERIODS  = 4;
    localparam int SCALED_WIDTH   = COUNT_WIDTH + 5;
    localparam logic [SCALED_WIDTH-1:0] TARGET_SCALED = 16'd15625;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    typedef enum logic [2:0] {ALIGN, BINARY, LOWER, UPPER, HELD} state_t;

    logic                   gated_clock;
    logic                   reset_n_synchronised;
    logic                   reference_synchronised;
    logic                   reference_previous;
    logic                   reference_rise;
    logic                   select_synchronised;
    logic                   start;
    logic                   ready;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] lower_count;
    logic [5:0]             trial;
    logic [5:0]             kept;
    logic [5:0]             bit_mask;
    logic [5:0]             kept_next;
    logic                   finished;
    state_t                 state;

    // Clock gate, closed once done
    taflo_clock_gate clock_gate (
        .clock       (clock),
        .enable      (!finished),
        .gated_clock (gated_clock)
    );

    // Reset release
    taflo_reset_synchroniser reset_synchroniser (
        .clock                (gated_clock),
        .reset_n              (reset_n),
        .reset_n_synchronised (reset_n_synchronised)
    );

    // Reference into the clock domain
    // Reset high, so that a reference already high at release is no edge.
    taflo_synchroniser #(.RESET_VALUE(1'b1)) reference_synchroniser (
        .clock             (gated_clock),
        .reset_n           (reset_n_synchronised),
        .data              (reference),
        .data_synchronised (reference_synchronised)
    );

    // Code-pin mode into the clock domain
    taflo_synchroniser #(.RESET_VALUE(1'b0)) select_synchroniser (
        .clock             (gated_clock),
        .reset_n           (reset_n_synchronised),
        .data              (code_select),
        .data_synchronised (select_synchronised)
    );

    // Reference rising edge
    always_ff @(posedge gated_clock or negedge reset_n_synchronised) begin
        if (!reset_n_synchronised)
            reference_previous <= 1'b1;
        else
            reference_previous <= reference_synchronised;
    end
    assign reference_rise = reference_synchronised & ~reference_previous;

    // Settle wait and count window
    taflo_window #(
        .SETTLE_PERIODS (SETTLE_PERIODS),
        .COUNT_PERIODS  (COUNT_PERIODS),
        .COUNT_WIDTH    (COUNT_WIDTH)
    ) window (
        .clock          (gated_clock),
        .reset_n        (reset_n_synchronised),
        .clear          (select_synchronised),
        .start          (start),
        .reference_rise (reference_rise),
        .count          (count),
        .ready          (ready)
    );

    // Comparisons, exact in integers
    function automatic logic above(input logic [COUNT_WIDTH-1:0] cycles);
        return {cycles, 5'b00000} >= TARGET_SCALED;
    endfunction

    function automatic logic [SCALED_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] cycles);
        logic [SCALED_WIDTH-1:0] scaled;
        scaled = {cycles, 5'b00000};
        return above(cycles) ? scaled - TARGET_SCALED : TARGET_SCALED - scaled;
    endfunction

    assign kept_next = above(count) ? (kept | bit_mask) : kept;

    // Search
    always_ff @(posedge gated_clock or negedge reset_n_synchronised) begin
        if (!reset_n_synchronised) begin
            state       <= ALIGN;
            trial       <= FIRST_TRIAL;
            kept        <= '0;
            bit_mask    <= FIRST_TRIAL;
            lower_count <= '0;
            start       <= 1'b0;
            finished    <= 1'b0;
        end else if (select_synchronised) begin
            state       <= ALIGN;
            trial       <= FIRST_TRIAL;
            kept        <= '0;
            bit_mask    <= FIRST_TRIAL;
            lower_count <= '0;
            start       <= 1'b0;
            finished    <= 1'b0;
        end else begin
            start <= 1'b0;
            case (state)
                // First trial code on a reference edge
                ALIGN: begin
                    if (reference_rise) begin
                        start <= 1'b1;
                        state <= BINARY;
                    end
                end

                // Successive approximation from the MSB
                BINARY: begin
                    if (ready) begin
                        kept <= kept_next;
                        if (bit_mask[0]) begin
                            trial <= kept_next;
                            if (kept_next == 6'd63) begin
                                finished <= 1'b1;
                                state    <= HELD;
                            end else begin
                                start <= 1'b1;
                                state <= LOWER;
                            end
                        end else begin
                            bit_mask <= bit_mask >> 1;
                            trial    <= kept_next | (bit_mask >> 1);
                            start    <= 1'b1;
                        end
                    end
                end

                // Count at the code
                LOWER: begin
                    if (ready) begin
                        lower_count <= count;
                        trial       <= kept + 6'd1;
                        start       <= 1'b1;
                        state       <= UPPER;
                    end
                end

                // Count at the code plus one, keep the nearer
                UPPER: begin
                    if (ready) begin
                        if (distance(count) < distance(lower_count))
                            trial <= kept + 6'd1;
                        else
                            trial <= kept;
                        finished <= 1'b1;
                        state    <= HELD;
                    end
                end

                // Code held, clock gated
                HELD: ;

                default: state <= ALIGN;
            endcase
        end
    end

    // Outputs
    assign code = code_select ? code_pins : trial;
    assign done = finished & ~code_select;

endmodule
