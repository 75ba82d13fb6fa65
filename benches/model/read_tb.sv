// ============================================================================
// read_tb.sv  timed read, wake-up and currents of the model
// ============================================================================

`timescale 1ns/1ps

module read_tb;

    read_tb_host access ();
    read_tb_host wake ();

    // ------------------------------------------------------------------------
    // Access: word 0, then word 15 against the opposite data
    // ------------------------------------------------------------------------

    initial begin : access_program
        for (int row = 0; row < 16; row++)
            access.word(row, 16'hAAAA);
        access.word(15, 16'h5555);
        access.preset_dout(16'h5555);

        access.start(5.0);
        access.sleep_at(1'b0, 4.0);
        access.idle();
        access.read(0, access.UNTIMED);
        access.read(15, access.FROM_EDGE);
        access.idle();
        access.finish();
    end

    // ------------------------------------------------------------------------
    // First wake-up, then sixteen reads of alternating words
    // ------------------------------------------------------------------------

    initial begin : wake_program
        for (int row = 0; row < 16; row++)
            wake.word(row, row % 2 ? 16'hAAAA : 16'h5555);
        wake.preset_dout(16'h5555);

        wake.start(5.0);
        wake.idle();
        wake.sleep_at(1'b0, 5.2);
        wake.idle();
        wake.read(1, wake.FROM_RELEASE);
        for (int row = 0; row < 16; row++) begin
            wake.read(row, wake.UNTIMED);
            if (row == 0) wake.current_from();
        end
        wake.idle();
        wake.current_to();
        wake.finish();
    end

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------

    // Bit errors and model rule lines of both runs count together.
    int errors;

    initial begin
        wait (access.done && wake.done);
        errors = access.bit_errors + wake.bit_errors
                 + access.macro.rule_count + wake.macro.rule_count;
        if ((!access.timed || !wake.timed) && errors == 0)
            $fatal(1, "read_tb: a timed read gave no figure");
        if (!wake.sleep_taken || !wake.current_taken)
            $fatal(1, "read_tb: the sleep or read current was not taken");

        // A timed read that read wrong bits has no time to print.
        if (access.timed) $display("model_access_ns = %.4f", access.figure_ns);
        $display("model_bit_errors = %0d", errors);
        if (wake.timed) $display("model_wake_ns = %.4f", wake.figure_ns);
        if (access.macro.release_to_wl <= 0.0)
            $fatal(1, "read_tb: the timed read saw no precharge release before its wordline");
        $display("model_trip_ratio = %.4f", access.macro.t_trip / access.macro.release_to_wl);
        $display("model_sleep_na = %.4f", wake.sleep_current * 1.0e9);
        $display("model_read_ua = %.4f", wake.read_current * 1.0e6);
        $finish;
    end

endmodule

// ============================================================================
// Host of one model: clock, inputs, reference and read checks
// ============================================================================

module read_tb_host;

    // Inputs switch at the midpoints of the macro benches' 50 ps ramps.
    localparam real PERIOD = 10.0;
    localparam real HOLD   = 0.3;
    localparam real RAMP   = 0.05;
    localparam real SAMPLE = 0.2;

    localparam int UNTIMED      = 0;
    localparam int FROM_EDGE    = 1;
    localparam int FROM_RELEASE = 2;

    `include "model_host.svh"

    // ------------------------------------------------------------------------
    // Program state
    // ------------------------------------------------------------------------

    real         edge_time    = 0.0;
    real         next_edge    = 0.0;
    real         release_time = -1.0;
    logic [15:0] stored [16];
    logic [15:0] last_read;
    real         bit_change [16];

    int   bit_errors    = 0;
    logic done          = 1'b0;
    logic timed         = 1'b0;
    logic sleep_taken   = 1'b0;
    logic current_taken = 1'b0;
    real  figure_ns, sleep_current, read_current;

    logic [15:0] last_dout;

    always @(dout) begin
        for (int i = 0; i < 16; i++)
            if (dout[i] !== last_dout[i]) bit_change[i] = $realtime;
        last_dout = dout;
    end

    // ------------------------------------------------------------------------
    // Program commands
    // ------------------------------------------------------------------------

    task word(input int row, input logic [15:0] value);
        stored[row] = value;
        macro.load_word(row, value);
    endtask

    task preset_dout(input logic [15:0] value);
        macro.load_dout(value);
        last_read = value;
        last_dout = value;
    endtask

    task start(input real ns);
        next_edge = ns;
        edge_time = 0.0;
    endtask

    // One SLEEP change waits at a time. The sleep current is taken just
    // before a release, in sleep.
    real  sleep_change_time;
    logic sleep_change_level;
    logic sleep_change_waiting = 1'b0;
    event sleep_change;

    task sleep_at(input logic level, input real ns);
        if (sleep_change_waiting)
            $fatal(1, "read_tb %m: a SLEEP change is requested while another waits");
        sleep_change_time    = edge_time + ns;
        sleep_change_level   = level;
        sleep_change_waiting = 1'b1;
        if (level == 1'b0) release_time = sleep_change_time;
        -> sleep_change;
    endtask

    always @(sleep_change) begin
        #(sleep_change_time - $realtime);
        if (sleep_change_level == 1'b0) begin
            if (macro.slp !== 1'b1)
                $fatal(1, "read_tb %m: the macro is not asleep before its release");
            sleep_current = i_vdd;
            sleep_taken   = 1'b1;
        end
        sleep                = sleep_change_level;
        sleep_change_waiting = 1'b0;
    end

    always @(posedge clk) clk <= #(PERIOD / 2.0) 1'b0;

    // A read is checked just before the next rising edge.
    logic        check_waiting = 1'b0;
    int          check_timing;
    real         check_edge, check_reference;
    logic [15:0] check_previous, check_expected;

    task settle_check();
        real last;
        if (!check_waiting) return;
        #(check_edge + PERIOD - SAMPLE - $realtime);
        check_waiting = 1'b0;
        for (int i = 0; i < 16; i++)
            if (dout[i] !== check_expected[i]) bit_errors++;
        if (check_timing == UNTIMED) return;

        last = -1.0;
        for (int i = 0; i < 16; i++) begin
            if (check_previous[i] === check_expected[i]) continue;
            // A bit that never turned over is already a bit error, and the
            // read then has no access time.
            if (bit_change[i] <= check_edge) return;
            if (bit_change[i] > last) last = bit_change[i];
        end
        if (last < 0.0)
            $fatal(1, "read_tb %m: no DOUT bit turns over in the timed read");
        figure_ns = last - check_reference;
        timed     = 1'b1;
    endtask

    task cycle(input logic enable, input logic [3:0] row);
        real inputs;
        inputs = next_edge - PERIOD + HOLD;
        if (inputs < RAMP) inputs = RAMP;
        #(inputs - $realtime);
        ce = enable;
        we = 1'b0;
        if (enable) a = row;

        settle_check();
        #(next_edge - $realtime);
        clk       = 1'b1;
        edge_time = next_edge;
        next_edge = next_edge + PERIOD;
    endtask

    task idle();
        cycle(1'b0, 4'd0);
    endtask

    task read(input int row, input int timing);
        if (timing == FROM_RELEASE && release_time < 0.0)
            $fatal(1, "read_tb %m: a wake-up read with no SLEEP release before it");
        cycle(1'b1, row[3:0]);
        check_waiting   = 1'b1;
        check_timing    = timing;
        check_edge      = edge_time;
        check_reference = (timing == FROM_RELEASE) ? release_time : edge_time;
        check_previous  = last_read;
        check_expected  = stored[row];
        last_read       = stored[row];
    endtask

    // ------------------------------------------------------------------------
    // Average supply current between two edges
    // ------------------------------------------------------------------------

    real  area = 0.0, level = 0.0, since = 0.0, from_time = 0.0;
    logic integrating = 1'b0;

    always @(i_vdd) begin
        if (integrating) area = area + level * ($realtime - since);
        level = i_vdd;
        since = $realtime;
    end

    task current_from();
        area        = 0.0;
        level       = i_vdd;
        since       = $realtime;
        from_time   = $realtime;
        integrating = 1'b1;
    endtask

    task current_to();
        area          = area + level * ($realtime - since);
        integrating   = 1'b0;
        read_current  = area / ($realtime - from_time);
        current_taken = 1'b1;
    endtask

    task finish();
        settle_check();
        #(next_edge - $realtime);
        done = 1'b1;
    endtask

endmodule
