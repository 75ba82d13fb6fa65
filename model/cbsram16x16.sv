// ============================================================================
// cbsram16x16.sv  real-number behavioural model of the macro
// ============================================================================

`timescale 1ns/1ps

module cbsram16x16 (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    input  real         IBIAS,
    output logic [15:0] DOUT,
    output logic        READY,
    output real         I_VDD
);

    localparam real NEVER       = 1.0e30;
    localparam real IBIAS_AWAKE = 5.0e-6;

    // Setup and hold are met at exactly their figure; one step of the time
    // precision keeps the rounding of real times out of the checks.
    localparam real STEP        = 0.001;

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------

    localparam int COUNT = 16;

    string names [COUNT] = '{
        "vdd_v",
        "t_clk_wle_ns",
        "t_clk_wle_fall_ns",
        "t_wle_wl_ns",
        "t_wle_wl_fall_ns",
        "t_split_ns",
        "t_chain_ns",
        "t_sae_dout_ns",
        "t_write_ns",
        "t_trip_ns",
        "t_setup_ns",
        "t_hold_ns",
        "t_vddp_ns",
        "i_precharged_na",
        "i_sleep_na",
        "q_read_pc"
    };
    real values [COUNT];
    bit  given  [COUNT];

    real vdd;              // V
    real t_clk_wle;        // ns, CLK rise to WLE, PRE_b, SAE_EN, WEN at the array
    real t_clk_wle_fall;   // ns, CLK fall to their fall
    real t_wle_wl;         // ns
    real t_wle_wl_fall;    // ns
    real t_split;          // ns, WL rise to a split the amplifier resolves
    real t_chain;          // ns, WLE to SAE
    real t_sae_dout;       // ns
    real t_write;          // ns, least WEN and WL overlap
    real t_trip;           // ns, precharge release to a pair trip, worst leakage and offset
    real t_setup;          // ns
    real t_hold;           // ns
    real t_vddp;           // ns, SLP fall to VDDP up
    real i_precharged;     // A, leakage of one precharged column, cells and lines
    real i_sleep;          // A
    real q_read;           // C
    real t_access;         // ns

    logic  loaded = 1'b0;
    string instance_path;

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    // Anything but blank lines, comments and "name value" pairs of known
    // names stops the run, as does a name given twice or left out.
    initial begin
        string file, line, name, rest;
        int    handle, number, fields, hash;
        real   value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "cbsram16x16: no parameter file, give +params=FILE");
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "cbsram16x16: cannot read parameter file %s", file);

        // The path of this block ends in a generated name, which is dropped.
        $sformat(instance_path, "%m");
        for (int i = instance_path.len() - 1; i > 0; i--)
            if (instance_path[i] == ".") begin
                instance_path = instance_path.substr(0, i - 1);
                break;
            end

        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#") hash = i;
            if (hash == 0)     line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);

            fields = 0;
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                    fields = 1;
            if (fields == 0) continue;

            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "cbsram16x16: %s line %0d is not 'name value': %s", file, number, line);
            if (index_of(name) < 0)
                $fatal(1, "cbsram16x16: %s line %0d: unknown parameter %s", file, number, name);
            if (given[index_of(name)])
                $fatal(1, "cbsram16x16: %s line %0d: %s is given twice", file, number, name);
            values[index_of(name)] = value;
            given[index_of(name)]  = 1'b1;
        end
        $fclose(handle);

        for (int i = 0; i < COUNT; i++)
            if (!given[i]) $fatal(1, "cbsram16x16: %s lacks %s", file, names[i]);

        vdd            = values[index_of("vdd_v")];
        t_clk_wle      = values[index_of("t_clk_wle_ns")];
        t_clk_wle_fall = values[index_of("t_clk_wle_fall_ns")];
        t_wle_wl       = values[index_of("t_wle_wl_ns")];
        t_wle_wl_fall  = values[index_of("t_wle_wl_fall_ns")];
        t_split        = values[index_of("t_split_ns")];
        t_chain        = values[index_of("t_chain_ns")];
        t_sae_dout     = values[index_of("t_sae_dout_ns")];
        t_write        = values[index_of("t_write_ns")];
        t_trip         = values[index_of("t_trip_ns")];
        t_setup        = values[index_of("t_setup_ns")];
        t_hold         = values[index_of("t_hold_ns")];
        t_vddp         = values[index_of("t_vddp_ns")];
        i_precharged   = values[index_of("i_precharged_na")] * 1.0e-9;
        i_sleep        = values[index_of("i_sleep_na")] * 1.0e-9;
        q_read         = values[index_of("q_read_pc")]  * 1.0e-12;

        t_access = t_clk_wle + ((t_wle_wl + t_split > t_chain) ? t_wle_wl + t_split : t_chain)
                 + t_sae_dout;
        $display("cbsram16x16 %s: %s, vdd %.3f V, read access %.3f ns", instance_path, file, vdd, t_access);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stored words and rule lines
    // ------------------------------------------------------------------------

    logic [15:0] memory [16];
    logic [15:0] damaged = '0;
    int unsigned rule_count = 0;

    // A bench preloads the array and the output latches by calling these
    // tasks through the hierarchy (macro.load_word(15, 16'h5555)) before
    // the first clock edge.
    task load_word(input int row, input logic [15:0] word);
        memory[row] = word;
    endtask

    task load_dout(input logic [15:0] word);
        DOUT = word;
    endtask

    task rule(input string name, input string detail);
        rule_count++;
        $display("cbsram16x16 rule %s at %.3f ns in %s: %s", name, $realtime, instance_path, detail);
    endtask

    task spoil(input int row);
        memory[row]  = 'x;
        damaged[row] = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Control logic and input register (RTL)
    // ------------------------------------------------------------------------

    logic       pre, pre_b, pen_b, wle, sae_en, wen, boost, slp, clear, load;
    logic       dwl;
    logic [3:0] aq;
    logic [15:0] dinq;

    cb_logic control (
        .CLK    (CLK),
        .CE     (CE),
        .WE     (WE),
        .SLEEP  (SLEEP),
        .DWL    (dwl),
        .PRE    (pre),
        .PRE_b  (pre_b),
        .PEN_b  (pen_b),
        .WLE    (wle),
        .SAE_EN (sae_en),
        .WEN    (wen),
        .BOOST  (boost),
        .SLP    (slp),
        .READY  (READY),
        .CLEAR  (clear),
        .LOAD   (load)
    );

    cb_inreg input_register (
        .CLK   (CLK),
        .CLEAR (clear),
        .LOAD  (load),
        .A     (A),
        .DIN   (DIN),
        .AQ    (aq),
        .DINQ  (dinq)
    );

    // ------------------------------------------------------------------------
    // Control lines at the array
    // ------------------------------------------------------------------------

    // PRE_b falls once DWL has fallen and goes through the logic again, so
    // it takes the fall delay after DWL rather than after the clock.
    logic wle_array, pre_b_array, sae_en_array, wen_array;

    cbsram16x16_delay wle_delay    (.in(wle),    .rise(t_clk_wle), .fall(t_clk_wle_fall), .out(wle_array));
    cbsram16x16_delay pre_b_delay  (.in(pre_b),  .rise(t_clk_wle), .fall(t_clk_wle_fall), .out(pre_b_array));
    cbsram16x16_delay sae_en_delay (.in(sae_en), .rise(t_clk_wle), .fall(t_clk_wle_fall), .out(sae_en_array));
    cbsram16x16_delay wen_delay    (.in(wen),    .rise(t_clk_wle), .fall(t_clk_wle_fall), .out(wen_array));

    // ------------------------------------------------------------------------
    // Decoder and wordlines
    // ------------------------------------------------------------------------

    logic [15:0] decoded, wl_driven, wl;
    logic        dwl_driven;

    always_comb begin
        if (wle_array === 1'b1)      decoded = 16'd1 << aq;
        else if (wle_array === 1'b0) decoded = 16'd0;
        else                         decoded = 'x;
    end

    for (genvar row = 0; row < 16; row++) begin : driver
        cbsram16x16_delay delay (.in(decoded[row]), .rise(t_wle_wl), .fall(t_wle_wl_fall),
                                 .out(wl_driven[row]));
    end
    cbsram16x16_delay dummy_delay (.in(wle_array), .rise(t_wle_wl), .fall(t_wle_wl_fall),
                                   .out(dwl_driven));

    // The clamps hold every wordline and the dummy low while SLP is high.
    assign wl  = wl_driven & {16{~slp}};
    assign dwl = dwl_driven & ~slp;

    // ------------------------------------------------------------------------
    // Wordline openings
    // ------------------------------------------------------------------------

    real         wl_rise_time [16];
    logic [15:0] wl_early  = '0;
    logic [15:0] finished  = '0;
    logic [15:0] wl_before = '0;
    real         vddp_ready_time = NEVER;
    real         release_time    = NEVER;
    real         release_to_wl   = -1.0;

    always @(posedge pre_b_array) release_time = $realtime;

    always @(wl) begin
        for (int row = 0; row < 16; row++) begin
            if (wl[row] === 1'b1 && wl_before[row] !== 1'b1) begin
                wl_rise_time[row] = $realtime;
                wl_early[row]     = $realtime < vddp_ready_time;
                finished[row]     = 1'b0;
                if (pre_b_array !== 1'b1) begin
                    rule("precharge_overlap", $sformatf("WL%0d opens while PRE_b is low", row));
                    spoil(row);
                end

                // Leakage and the pair's offset split the released lines. A
                // pair that trips before the wordline drives them full swing
                // against the cell, which can overwrite it.
                if (pre_b_array === 1'b1) begin
                    release_to_wl = $realtime - release_time;
                    if (release_to_wl >= t_trip) begin
                        rule("pair_trip", $sformatf("WL%0d opens %.3f ns after the release, the pair trips at %.3f ns",
                                                    row, release_to_wl, t_trip));
                        spoil(row);
                    end
                end
                for (int other = 0; other < 16; other++) begin
                    if (other != row && wl[other] === 1'b1 && (wl_before[other] === 1'b1 || other < row)) begin
                        rule("double_wordline", $sformatf("WL%0d opens while WL%0d is open", row, other));
                        spoil(row);
                        spoil(other);
                    end
                end
            end
        end
        wl_before = wl;
    end

    always @(negedge pre_b_array) begin
        for (int row = 0; row < 16; row++) begin
            if (loaded && wl[row] === 1'b1) begin
                rule("precharge_overlap", $sformatf("PRE_b falls while WL%0d is open", row));
                spoil(row);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Pair against precharge
    // ------------------------------------------------------------------------

    // The pair enabled under precharge pulls the lines from RAIL to VDD
    // through MC1 and MC2. PEN_b and PRE_b move in the same time step at an
    // edge, so an overlap counts once it outlasts one step of the time
    // precision.
    logic        pair_on_precharge;
    int unsigned overlap_serial = 0;
    logic [31:0] overlap_token;

    assign pair_on_precharge = pen_b === 1'b0 && pre_b === 1'b0;

    always @(pair_on_precharge) begin
        overlap_serial++;
        if (pair_on_precharge) overlap_token <= #(STEP) overlap_serial;
    end

    always @(overlap_token)
        if (loaded && overlap_token == overlap_serial && pair_on_precharge)
            rule("pair_on_precharge", "PEN_b is low while PRE_b is low");

    // ------------------------------------------------------------------------
    // Register changes under an open line
    // ------------------------------------------------------------------------

    // The sleep clear moves Aq and DINq as SLP rises and clamps every line,
    // so those changes reach no open line.
    logic [3:0] aq_before;

    always @(aq) begin
        if (loaded && clear !== 1'b1 && (wl !== 16'd0 || wen_array === 1'b1)) begin
            rule("address_change", $sformatf("Aq moves from %0d to %0d under an open line", aq_before, aq));
            for (int row = 0; row < 16; row++)
                if (wl[row] === 1'b1) spoil(row);
            if (!$isunknown(aq_before)) spoil(aq_before);
            if (!$isunknown(aq))        spoil(aq);
        end
        aq_before = aq;
    end

    always @(dinq) begin
        if (loaded && clear !== 1'b1 && (wl !== 16'd0 || wen_array === 1'b1)) begin
            rule("data_change", "DINq moves under an open line");
            for (int row = 0; row < 16; row++)
                if (wl[row] === 1'b1) spoil(row);
            if (wen_array === 1'b1 && !$isunknown(aq)) spoil(aq);
        end
    end

    // ------------------------------------------------------------------------
    // Input timing about the accepting edges
    // ------------------------------------------------------------------------

    real  last_a = -NEVER, last_din = -NEVER, last_ce = -NEVER, last_we = -NEVER;
    real  edge_time = -NEVER, edge_before = -NEVER;
    logic edge_ready = 1'b0, edge_access = 1'b0, edge_write = 1'b0;
    logic access_bad = 1'b0;
    logic [3:0] a_before, a_now;

    // A request whose CE missed its window may or may not have been taken,
    // so DOUT and the addressed word are lost either way.
    task timing_fault(input string name, input string signal, input logic accepted,
                      input logic [3:0] other_row);
        rule(name, $sformatf("%s about the CLK edge at %.3f ns", signal, edge_time));
        access_bad = 1'b1;
        if (!accepted) begin
            DOUT = 'x;
            if (WE !== 1'b0 && !$isunknown(A)) spoil(A);
        end else if (edge_write && !$isunknown(other_row)) begin
            spoil(other_row);
        end
    endtask

    always @(A)   begin
        if (loaded && edge_access && $realtime - edge_time < t_hold - STEP)
            timing_fault("hold", "A", 1'b1, A);
        a_before = a_now;
        a_now    = A;
        last_a   = $realtime;
    end
    always @(DIN) begin
        if (loaded && edge_write && $realtime - edge_time < t_hold - STEP)
            timing_fault("hold", "DIN", 1'b1, 4'bx);
        last_din = $realtime;
    end
    always @(CE)  begin
        if (loaded && edge_ready && $realtime - edge_time < t_hold - STEP)
            timing_fault("hold", "CE", edge_access, 4'bx);
        last_ce = $realtime;
    end
    always @(WE)  begin
        if (loaded && edge_access && $realtime - edge_time < t_hold - STEP)
            timing_fault("hold", "WE", 1'b1, 4'bx);
        last_we = $realtime;
    end

    // ------------------------------------------------------------------------
    // Accepted accesses and the read charge
    // ------------------------------------------------------------------------

    // Only reads carry charge, spread over the cycle since the previous
    // rising edge. Awake, the sixteen precharged columns leak i_precharged
    // each. The periphery's awake leakage and the charge of a write are not
    // modelled.
    real         read_current = 0.0;
    int unsigned charge_serial = 0;
    logic [31:0] charge_token;

    always @(posedge CLK) begin
        edge_before = edge_time;
        edge_time   = $realtime;
        edge_ready  = READY === 1'b1;
        edge_access = edge_ready && CE === 1'b1;
        edge_write  = edge_access && WE === 1'b1;
        access_bad  = 1'b0;
        damaged     = '0;

        if (loaded) begin
            if (edge_ready && $realtime - last_ce < t_setup - STEP)
                timing_fault("setup", "CE", edge_access, 4'bx);
            if (edge_access && $realtime - last_a < t_setup - STEP)
                timing_fault("setup", "A", 1'b1, a_before);
            if (edge_access && $realtime - last_we < t_setup - STEP)
                timing_fault("setup", "WE", 1'b1, 4'bx);
            if (edge_write && $realtime - last_din < t_setup - STEP)
                timing_fault("setup", "DIN", 1'b1, 4'bx);

            // The MIM holds RAIL through the cycle, so the reference is
            // judged where the read is accepted.
            if (edge_access && !edge_write && IBIAS < 0.5 * IBIAS_AWAKE) begin
                rule("ibias_low", $sformatf("IBIAS %.3g A at an accepted read", IBIAS));
                access_bad = 1'b1;
            end
        end

        // A sequencer wakes only on a clock edge, so a read at the first
        // edge has no cycle to spread its charge over.
        if (edge_access && !edge_write && edge_before < 0.0) begin
            rule("first_edge_read", "a read is accepted at the first clock edge");
            access_bad = 1'b1;
        end else if (edge_access && !edge_write) begin
            read_current = q_read / ((edge_time - edge_before) * 1.0e-9);
            charge_serial++;
            charge_token <= #(edge_time - edge_before) charge_serial;
        end
    end

    always @(charge_token)
        if (charge_token == charge_serial) read_current = 0.0;

    always @(slp, read_current, loaded)
        I_VDD = (slp === 1'b1) ? i_sleep : 16.0 * i_precharged + read_current;

    // ------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------

    logic [15:0] writing, writing_before = '0;
    logic [15:0] write_data [16];
    real         write_start [16];

    assign writing = wl & {16{wen_array}};

    always @(writing) begin
        for (int row = 0; row < 16; row++) begin
            if (writing[row] === 1'b1 && writing_before[row] !== 1'b1) begin
                write_start[row] = $realtime;
                write_data[row]  = dinq;
            end else if (writing[row] !== 1'b1 && writing_before[row] === 1'b1) begin
                if ($realtime - write_start[row] < t_write) begin
                    rule(slp === 1'b1 ? "sleep_during_access" : "short_write",
                         $sformatf("WEN and WL%0d overlap %.3f ns", row, $realtime - write_start[row]));
                    spoil(row);
                end else if (access_bad || damaged[row]) begin
                    spoil(row);
                end else begin
                    memory[row] = write_data[row];
                end
                finished[row] = 1'b1;
            end
        end
        writing_before = writing;
    end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------

    logic        sae;
    logic [47:0] dout_token;
    int unsigned dout_serial = 0;

    cbsram16x16_delay sae_chain (.in(wle_array & sae_en_array), .rise(t_chain), .fall(t_chain),
                                 .out(sae));

    always @(posedge sae) begin : sense
        logic [15:0] data;
        int          open, row;

        if (!loaded || slp === 1'b1) disable sense;
        data = 'x;
        open = 0;
        row  = -1;
        for (int i = 0; i < 16; i++)
            if (wl[i] === 1'b1) begin
                open++;
                row = i;
            end

        if (open == 0) begin
            rule("sae_before_split", "SAE fires with no wordline open");
        end else if (open == 1) begin
            finished[row] = 1'b1;
            if ($realtime - wl_rise_time[row] < t_split)
                rule("sae_before_split", $sformatf("SAE %.3f ns after WL%0d", $realtime - wl_rise_time[row], row));
            else if (wl_early[row])
                rule("vddp_not_ready", $sformatf("WL%0d rose before VDDP was up", row));
            else if (!access_bad && !damaged[row])
                data = memory[row];
        end

        dout_serial++;
        dout_token <= #(t_sae_dout) {dout_serial, data};
    end

    always @(dout_token) DOUT = dout_token[15:0];

    // ------------------------------------------------------------------------
    // Sleep and VDDP
    // ------------------------------------------------------------------------

    // The clamp may close a wordline whose access has finished, a read that
    // has fired SAE or a write that has had t_write. Only an unfinished one
    // loses its word. A write still under WEN is judged where its overlap
    // ends, every other opening here.
    always @(posedge slp) begin
        vddp_ready_time = NEVER;
        for (int row = 0; row < 16; row++) begin
            if (loaded && wl_driven[row] === 1'b1 && !finished[row] && writing_before[row] !== 1'b1) begin
                rule("sleep_during_access", $sformatf("SLP rises before the access on WL%0d has finished", row));
                spoil(row);
            end
        end
    end

    always @(negedge slp) vddp_ready_time = $realtime + t_vddp;

endmodule

// ============================================================================
// Transport delay with its own rise and fall times
// ============================================================================

module cbsram16x16_delay (
    input  logic in,
    input  real  rise,
    input  real  fall,
    output logic out
);

    // Every change is sent ahead as a numbered token. A token that lands
    // after a later change has landed is dropped, so a pulse shorter than
    // the difference of the two delays vanishes instead of sticking.
    int unsigned issued  = 0;
    int unsigned applied = 0;
    logic [32:0] token;

    always @(in) begin
        issued++;
        if (in === 1'b1)      token <= #(rise) {issued, in};
        else if (in === 1'b0) token <= #(fall) {issued, in};
        else                  token <= #(rise > fall ? rise : fall) {issued, in};
    end

    always @(token)
        if (token[32:1] > applied) begin
            applied = token[32:1];
            out     = token[0];
        end

endmodule
