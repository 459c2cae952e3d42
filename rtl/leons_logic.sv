// -----------------------------------------------------------------------------
// leons_logic.sv  asynchronous SAR and sharing sequencer
// -----------------------------------------------------------------------------
module leons_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       cmp_rdy,
    input  logic       share_ack,
    output logic       trkt,
    output logic [5:0] dac,
    output logic       cen,
    output logic       s1,
    output logic       s2,
    output logic       share_req,
    output logic       rst_int,
    output logic [5:0] dout,
    output logic       flag,
    output logic       drdy
);

    // Each event domain (clk, cmp_rdy, share_ack rise and fall) keeps a
    // free-running count of its own events. At each clk rise the counts are
    // copied, and the progress of the conversion is the difference, so no
    // register is ever cleared from another domain. Every count is quiet at a
    // clk rise that starts a conversion.

    // -------------------------------------------------------------------------
    // Clock domain
    // -------------------------------------------------------------------------
    logic       convert;
    logic       cut;
    logic       cut_shown;
    logic [2:0] decisions;
    logic [2:0] decision_start;
    logic [1:0] ack_rises;
    logic [1:0] rise_start;
    logic [1:0] ack_falls;
    logic [1:0] fall_start;
    logic [5:0] cut_code;
    logic       finished;
    logic       released;
    logic       woken;

    wire busy = convert && !released;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            convert        <= 1'b0;
            cut            <= 1'b0;
            cut_shown      <= 1'b0;
            decision_start <= '0;
            rise_start     <= '0;
            fall_start     <= '0;
            cut_code       <= '0;
            woken          <= 1'b0;
        end else begin
            woken          <= 1'b1;
            convert        <= !busy;
            cut            <= busy;
            cut_shown      <= busy || (cut_shown && !finished);
            decision_start <= decisions;
            rise_start     <= ack_rises;
            fall_start     <= ack_falls;
            if (busy)
                cut_code   <= dac;
        end
    end

    // -------------------------------------------------------------------------
    // Warm-up after reset
    // -------------------------------------------------------------------------
    // Only the comparator's own decisions refresh its tails. In reset or a
    // pause they leak towards VDD, where a decision stalls until the timeout
    // forces it. When RST_N rises the comparator makes WARM_DECISIONS
    // decisions while the top plates track and the integrators are held at
    // VCM, so every pair sees its inputs at VCM as in a conversion, and then
    // rests with every tail at its working level. The integrators stay held
    // until the first CLK rise, since a release within the last decision left
    // that decision's reset kick on C1 and C2. CEN with TRKT high tells the
    // clock generator to run CLKC for them. From VDD the tails need five or
    // six decisions. The first CLK rise ends the warm-up, so CLK must rise no
    // sooner than the warm-up allows.
    localparam logic [3:0] WARM_DECISIONS = 4'd10;

    logic [3:0] warm;
    wire        warming = rst_n && !woken && warm != WARM_DECISIONS;

    always_ff @(posedge cmp_rdy or negedge rst_n) begin
        if (!rst_n)
            warm <= '0;
        else if (warming)
            warm <= warm + 4'd1;
    end

    // -------------------------------------------------------------------------
    // Progress of this conversion
    // -------------------------------------------------------------------------
    logic [2:0] step;
    logic [1:0] rises;
    logic [1:0] falls;
    logic       gap;
    logic       release_wait;

    assign step  = decisions - decision_start;
    assign rises = ack_rises - rise_start;
    assign falls = ack_falls - fall_start;

    wire decided = step == 3'd6;
    wire armed   = convert && !decided;

    // CEN follows RDY down and back up through the logic. The clock generator
    // ends CLKC on the fall of CEN and starts its settling delay on the rise,
    // so no decision is lost and every DAC code is out before the next clock,
    // whatever the logic's own delay.
    assign cen       = (armed || warming) && !cmp_rdy;
    assign s1        = convert && decided && rises == 2'd0;
    assign gap       = convert && decided && rises == 2'd1 && falls == 2'd0;
    assign s2        = convert && decided && rises == 2'd1 && falls == 2'd1;
    assign finished  = convert && decided && rises == 2'd2;
    assign share_req = s1 || s2;
    assign rst_int   = !rst_n || !woken;

    // Tracking waits for SACK to fall after S2, so the top-plate switch can
    // never close while S2 is still on.
    assign release_wait = finished && falls == 2'd1;
    assign released     = finished && falls == 2'd2;
    assign trkt         = !convert || released;

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    logic [5:0] code;
    logic [5:0] next_code;

    // OUTP high means the DAC sits above the input, so the trial bit is cleared.
    always_comb begin
        next_code = dac;
        for (int k = 0; k < 6; k++) begin
            if (k + int'(step) == 5)
                next_code[k] = !cmp_out;
            if (k + int'(step) == 4)
                next_code[k] = 1'b1;
        end
    end

    always_ff @(posedge cmp_rdy or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            code      <= '0;
        end else if (armed) begin
            decisions <= decisions + 3'd1;
            code      <= next_code;
        end
    end

    always_comb begin
        if (!convert)
            dac = '0;
        else if (step == 3'd0)
            dac = 6'b100000;
        else
            dac = code;
    end

    // -------------------------------------------------------------------------
    // Sharing handshake
    // -------------------------------------------------------------------------
    logic [5:0] done_code;

    always_ff @(posedge share_ack or negedge rst_n) begin
        if (!rst_n) begin
            ack_rises <= '0;
            done_code <= '0;
        end else if (share_req) begin
            ack_rises <= ack_rises + 2'd1;
            if (s2)
                done_code <= dac;
        end
    end

    always_ff @(negedge share_ack or negedge rst_n) begin
        if (!rst_n)
            ack_falls <= '0;
        else if (gap || release_wait)
            ack_falls <= ack_falls + 2'd1;
    end

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------
    // A cut result stays on the output until the next conversion finishes.
    wire show_cut = cut_shown && !finished;

    assign dout = show_cut ? cut_code : done_code;
    assign flag = show_cut;
    assign drdy = finished || cut;

endmodule
