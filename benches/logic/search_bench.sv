// ----------------------------------------------------------------------------
// search_bench.sv  Self-checking bench of the search against the model
// ----------------------------------------------------------------------------
// Reads dies from the file given as +dies=PATH, written by taflo/logic.py:
// a line with the number of dies, then for each die a line
//     index beyond end_code model_code_0 model_code_1 phase
// and a line of its 64 loop frequencies in hertz, code 0 first.
// A stand-in loop moves the VCO to the table's frequency at the present code
// LOCK_NS after the code changes. Each die is reset and released at its own
// phase of the 32.768 kHz reference. Beside the code and its frequency the
// bench checks each settle wait and count window, the held code and stopped
// clock after done, and the code-pin mode (die PIN_DIE) and a reset in the
// middle of the search (die RESET_DIE). It prints one line a die and the
// counts of failures and of output samples that were X or Z after reset.

`timescale 1ns / 1fs

module search_bench;

    localparam real REFERENCE_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real TARGET_HZ           = 4.0e6;
    localparam real TOLERANCE           = 0.01;
    localparam real LOCK_NS             = 40000.0;  // stand-in lock time, under the settle wait
    localparam real POWER_UP_NS         = 3000.0;
    localparam real RESET_NS            = 2000.0;
    localparam real POLL_NS             = 50.0;
    localparam real TIMEOUT_PERIODS     = 60.0;
    localparam real HOLD_PERIODS        = 4.0;
    localparam real PIN_PERIODS         = 8.0;
    localparam real SETTLE_PERIODS      = 2.0;
    localparam real WINDOW_PERIODS      = 4.0;
    localparam real EDGE_CYCLES         = 3.0;     // clock cycles of latency and sampling
    localparam int  CODES               = 64;
    localparam int  PIN_DIE             = 1;       // code-pin mode before the search
    localparam int  RESET_DIE           = 2;       // reset again in the middle of the search

    // Ports
    logic       clock       = 1'b0;
    logic       reference   = 1'b0;
    logic       reset_n     = 1'bx;
    logic       code_select = 1'b0;
    logic [5:0] code_pins   = 6'd0;
    wire  [5:0] code;
    wire        done;

    // Die and bench state
    real        frequencies [0:CODES-1];
    logic [5:0] locked_code;
    bit         monitoring;
    bit         checking_pins;
    int         unknown_outputs;
    int         unknown_before_reset;
    int         bench_failures;
    int         pin_errors;
    int         gated_edges;
    int         timing_errors;
    real        started_at;
    real        window_opened_at;
    real        settle_least     = 1.0e9;
    real        settle_most;
    real        window_least     = 1.0e9;
    real        window_most;

    taflo_search dut (
        .clock       (clock),
        .reference   (reference),
        .reset_n     (reset_n),
        .code_select (code_select),
        .code_pins   (code_pins),
        .code        (code),
        .done        (done)
    );

    // ------------------------------------------------------------------------
    // Stand-in loop and reference
    // ------------------------------------------------------------------------

    always @(code)
        locked_code <= #(LOCK_NS) code;

    function automatic real vco_hz();
        if ($isunknown(locked_code) || frequencies[locked_code] <= 0.0)
            return TARGET_HZ;
        return frequencies[locked_code];
    endfunction

    initial begin
        forever #(0.5e9 / vco_hz()) clock = ~clock;
    end

    initial begin
        forever #(REFERENCE_PERIOD_NS / 2.0) reference = ~reference;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Output samples, every clock edge and every output change
    always @(clock or code or done) begin
        if ($isunknown(code) || $isunknown(done)) begin
            if (monitoring) begin
                unknown_outputs++;
                $display("note: output code %b done %b at %0.3f ns", code, done, $realtime);
            end
            else
                unknown_before_reset++;
        end
        if (checking_pins && (code !== code_pins || done !== 1'b0)) begin
            pin_errors++;
            $display("note: code-pin mode, code %b pins %b done %b at %0.3f ns", code, code_pins,
                     done, $realtime);
        end
    end

    // Gated clock edges
    always @(posedge dut.gated_clock)
        gated_edges++;

    // Settle wait from each trial's start, and window length, in reference periods
    // Each may differ from its length by the synchroniser's latency and sampling.
    function automatic bit off_length(input real periods, input real length);
        real allowance;
        allowance = EDGE_CYCLES * 1.0e9 / vco_hz() / REFERENCE_PERIOD_NS;
        return periods < length - allowance || periods > length + allowance;
    endfunction

    always @(posedge dut.start)
        started_at = $realtime;

    // COUNT is the window's only state with bit 1 set
    always @(posedge dut.window.state[1]) begin
        real settle;
        window_opened_at = $realtime;
        settle = (window_opened_at - started_at) / REFERENCE_PERIOD_NS;
        settle_least = (settle < settle_least) ? settle : settle_least;
        settle_most  = (settle > settle_most) ? settle : settle_most;
        if (off_length(settle, SETTLE_PERIODS)) begin
            timing_errors++;
            $display("note: settle wait of %0.3f reference periods at %0.3f ns", settle, $realtime);
        end
    end

    always @(posedge dut.window.ready) begin
        real window;
        window = ($realtime - window_opened_at) / REFERENCE_PERIOD_NS;
        window_least = (window < window_least) ? window : window_least;
        window_most  = (window > window_most) ? window : window_most;
        if (off_length(window, WINDOW_PERIODS)) begin
            timing_errors++;
            $display("note: window of %0.3f reference periods at %0.3f ns", window, $realtime);
        end
    end

    // ------------------------------------------------------------------------
    // One die
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        $display("failure: %s", message);
    endtask

    task automatic pin_mode(input int index, input logic [5:0] first, input logic [5:0] second);
        checking_pins = 1'b1;
        pin_errors    = 0;
        code_pins     = first;
        #(PIN_PERIODS / 2.0 * REFERENCE_PERIOD_NS);
        code_pins     = second;
        #(PIN_PERIODS / 2.0 * REFERENCE_PERIOD_NS);
        checking_pins = 1'b0;
        if (pin_errors != 0) begin
            fail($sformatf("die %0d: code-pin mode, %0d samples with code off the pins or done high",
                           index, pin_errors));
        end
    endtask

    task automatic run_die(input int file);
        int          index, beyond, end_code, model_low, model_high, status, errors, found;
        real         phase, start, periods, share, found_hz;
        logic [5:0]  held;

        // Die
        status = $fscanf(file, "%d %d %d %d %d %f", index, beyond, end_code, model_low,
                         model_high, phase);
        if (status != 6) begin
            $display("bench: unreadable die header");
            $fatal(1);
        end
        for (int code_index = 0; code_index < CODES; code_index++) begin
            status = $fscanf(file, "%f", frequencies[code_index]);
            if (status != 1) begin
                $display("bench: unreadable frequency of die %0d", index);
                $fatal(1);
            end
        end
        errors = 0;
        timing_errors = 0;

        // Reset, released at the die's reference phase
        reset_n     = 1'b0;
        code_select = (index == PIN_DIE);
        code_pins   = 6'd45;
        #(RESET_NS + phase * REFERENCE_PERIOD_NS);
        reset_n = 1'b1;
        start   = $realtime;

        // Code-pin mode, then the search
        if (index == PIN_DIE) begin
            pin_mode(index, 6'd45, 6'd9);
            errors += (pin_errors != 0);
            code_select = 1'b0;
            start = $realtime;
        end

        // Reset in the middle of the search
        if (index == RESET_DIE) begin
            #(20.0 * REFERENCE_PERIOD_NS + 1234.5);
            reset_n = 1'b0;
            #(700.0);
            reset_n = 1'b1;
            start = $realtime;
        end

        // Search, bounded
        while (done !== 1'b1 && $realtime - start < TIMEOUT_PERIODS * REFERENCE_PERIOD_NS)
            #(POLL_NS);
        periods = ($realtime - start) / REFERENCE_PERIOD_NS;
        found   = $isunknown(code) ? CODES : code;
        if (done !== 1'b1) begin
            fail($sformatf("die %0d: no done within %0.0f reference periods", index,
                           TIMEOUT_PERIODS));
            errors++;
        end

        // Code held and clock stopped after done
        held = code;
        #(1000.0);
        gated_edges = 0;
        #(HOLD_PERIODS * REFERENCE_PERIOD_NS);
        if (code !== held || done !== 1'b1) begin
            fail($sformatf("die %0d: code or done moved after done", index));
            errors++;
        end
        if (gated_edges != 0) begin
            fail($sformatf("die %0d: %0d gated clock edges after done", index, gated_edges));
            errors++;
        end

        // Code pins after done, then the held code again
        if (index == PIN_DIE) begin
            code_select = 1'b1;
            #(1.0);
            pin_mode(index, 6'd17, 6'd50);
            errors += (pin_errors != 0);
            code_select = 1'b0;
            #(1.0);
            if (code !== held || done !== 1'b1) begin
                fail($sformatf("die %0d: held code or done lost after code-pin mode", index));
                errors++;
            end
        end

        // Settle wait and window
        if (timing_errors != 0) begin
            fail($sformatf("die %0d: %0d settle waits or windows off their length", index,
                           timing_errors));
            errors++;
        end

        // Code against the model, and its frequency
        found_hz = (found < CODES) ? frequencies[found] : 0.0;
        if (found != model_low && found != model_high) begin
            fail($sformatf("die %0d: code %0d, model %0d or %0d", index, found, model_low,
                           model_high));
            errors++;
        end
        share = found_hz / TARGET_HZ - 1.0;
        if (beyond != 0 && found != end_code) begin
            fail($sformatf("die %0d: code %0d, target beyond the range, end code %0d", index,
                           found, end_code));
            errors++;
        end
        if (beyond == 0 && (share > TOLERANCE || share < -TOLERANCE)) begin
            fail($sformatf("die %0d: %0.4f MHz at code %0d, outside 1 %% of 4.000 MHz", index,
                           found_hz / 1.0e6, found));
            errors++;
        end

        bench_failures += (errors != 0);
        $display("die %0d code %0d model %0d %0d f_mhz %0.4f beyond %0d periods %0.2f %s",
                 index, found, model_low, model_high, found_hz / 1.0e6, beyond, periods,
                 (errors != 0) ? "fail" : "pass");
    endtask

    // ------------------------------------------------------------------------
    // Power-up, then every die
    // ------------------------------------------------------------------------

    initial begin
        string path;
        int    file, dies, status;

        if (!$value$plusargs("dies=%s", path)) begin
            $display("bench: no +dies=PATH");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bench: cannot open %s", path);
            $fatal(1);
        end
        status = $fscanf(file, "%d", dies);
        if (status != 1 || dies < 1) begin
            $display("bench: unreadable number of dies");
            $fatal(1);
        end

        // Power-up, reset unknown and every flop X
        #(POWER_UP_NS);
        reset_n = 1'b0;
        #(1.0);
        monitoring = 1'b1;

        for (int die = 0; die < dies; die++)
            run_die(file);
        $fclose(file);

        $display("bench_failures = %0d", bench_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("settle_periods_least = %0.3f", settle_least);
        $display("settle_periods_most = %0.3f", settle_most);
        $display("window_periods_least = %0.4f", window_least);
        $display("window_periods_most = %0.4f", window_most);
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("end = 1");
        $finish(0);
    end

endmodule
