// ----------------------------------------------------------------------------
// taflo_clock_gate.v  Clock gate of the search as the kit's cell
// ----------------------------------------------------------------------------
// Replace the latch and AND gate of rtl/taflo_clock_gate.sv by the
// library's integrated clock gate, which has the same function (latch open
// while the clock is low) and whose gating check the timer knows.

module taflo_clock_gate (
    input  wire clock,
    input  wire enable,
    output wire gated_clock
);

    OPENROAD_CLKGATE gate (
        .CK  (clock),
        .E   (enable),
        .GCK (gated_clock)
    );

endmodule
