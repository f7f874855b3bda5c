// ----------------------------------------------------------------------------
// taflo_clock_gate.sv  Latch-based clock gate of the search
// ----------------------------------------------------------------------------
// The latch is open while the clock is low, so the enable changes the gated
// clock only between pulses and never cuts or adds one. The flow maps this
// module to the library's integrated clock gate.

module taflo_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

    logic enable_latched;

    // Enable latch, open while clock is low
    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    // Gate
    assign gated_clock = clock & enable_latched;

endmodule
