// MEESA sequencer.
// Once EN has passed a two-flop synchroniser the bias is enabled and, after a warm-up held
// in P1, the reference runs cycles of five phases, with P3 two periods long at level 0 and
// four at level 1. LEVEL and the trim code are synchronised and taken at each P1 rise,
// and a new setting or a brown-out restarts the count of complete updates behind READY.
// QUIET is taken like LEVEL; once READY is up in quiet mode the hold switch rests and Cs
// samples O in P4 and shares it with VREF from P5 fall to P1 rise. A switch whose close and
// open edges differ is the AND of a rising-edge and a falling-edge flop, so none can glitch.

module meesa_seq (
    input  logic clk,
    input  logic en,
    input  logic por_n,
    input  logic bor_n,
    input  logic level,
    input  logic quiet,
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output logic az,
    output logic az_b,
    output logic e2,
    output logic e2_b,
    output logic hi,
    output logic hi_b,
    output logic g2,
    output logic g2_b,
    output logic g4,
    output logic g4_b,
    output logic o4,
    output logic o4_b,
    output logic t4,
    output logic t4_b,
    output logic t3,
    output logic t3_b,
    output logic t2,
    output logic t2_b,
    output logic t1,
    output logic t1_b,
    output logic t0,
    output logic t0_b,
    output logic hold,
    output logic hold_b,
    output logic samp,
    output logic samp_b,
    output logic share,
    output logic share_b,
    output logic clear,
    output logic bias_en,
    output logic ready
);

    localparam logic [2:0] P1 = 3'd0, P2 = 3'd1, P3A = 3'd2, P3B = 3'd3, P4 = 3'd4, P5 = 3'd5, P3C = 3'd6, P3D = 3'd7;

    // Extra P1 periods before the first sample, which then comes 35 us after
    // BIAS_EN. VCM alone needs 28 us to settle at ss, -40 C.
    localparam logic [1:0] WARM_PERIODS = 2'd2;

    logic       enable, count_enable;
    logic       sync1, run;
    logic [1:0] warm;
    logic [2:0] count, count_next;
    logic [1:0] cycles;
    logic       whole_cycle;

    // settings
    logic       level_sync1, level_sync2, cycle_level, level_next;
    logic       quiet_sync1, quiet_sync2, cycle_quiet, averaging;
    logic [4:0] trim_sync1, trim_sync2, cycle_trim;
    logic       cycle_start, setting_change;

    // rising-edge halves
    logic rise_sample, rise_transfer, rise_g4, rise_o4, rise_samp, rise_share;

    // falling-edge halves and whole falling-edge controls
    logic fall_az, fall_e2, fall_g2, fall_g4, fall_o4, fall_hi, fall_hold, fall_share;

    assign enable = en & por_n;
    assign count_enable = enable & bor_n;

    function automatic logic in_transfer(input logic [2:0] phase);
        return phase == P3A || phase == P3B || phase == P3C || phase == P3D || phase == P4 || phase == P5;
    endfunction

    // Phase of the period that the next rising edge starts. The first period
    // after the synchroniser is P1, which lasts until the warm-up is over.
    always_comb begin
        if (!run)
            count_next = P1;
        else if (count == P1 && warm != WARM_PERIODS)
            count_next = P1;
        else if (count == P5)
            count_next = P1;
        else if (count == P3B)
            count_next = cycle_level ? P3C : P4;
        else if (count == P3C)
            count_next = P3D;
        else if (count == P3D)
            count_next = P4;
        else
            count_next = count + 3'd1;
    end

    // Settings are taken at every rising edge that starts a P1 period, the warm-up's too,
    // because the synchronisers are cleared with the rest and are only valid from the
    // second warm-up period.
    assign cycle_start = sync1 && count_next == P1;
    assign setting_change = {level_sync2, quiet_sync2, trim_sync2} != {cycle_level, cycle_quiet, cycle_trim};
    assign level_next = cycle_start ? level_sync2 : cycle_level;

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            sync1   <= 1'b0;
            run     <= 1'b0;
            warm    <= 2'd0;
            count   <= P1;
            level_sync1 <= 1'b0;
            level_sync2 <= 1'b0;
            quiet_sync1 <= 1'b0;
            quiet_sync2 <= 1'b0;
            trim_sync1  <= 5'd0;
            trim_sync2  <= 5'd0;
            cycle_level <= 1'b0;
            cycle_trim  <= 5'd0;
            cycle_quiet <= 1'b0;
            rise_sample   <= 1'b0;
            rise_transfer <= 1'b0;
            rise_g4       <= 1'b0;
            rise_o4       <= 1'b0;
            rise_samp     <= 1'b0;
            rise_share    <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
            count <= count_next;

            if (run && warm != WARM_PERIODS)
                warm <= warm + 2'd1;

            level_sync1 <= level;
            level_sync2 <= level_sync1;
            quiet_sync1 <= quiet;
            quiet_sync2 <= quiet_sync1;
            trim_sync1  <= {trim4, trim3, trim2, trim1, trim0};
            trim_sync2  <= trim_sync1;
            if (cycle_start) begin
                cycle_level <= level_sync2;
                cycle_trim  <= trim_sync2;
                cycle_quiet <= quiet_sync2;
            end

            // sync1 is the value that run takes at this edge
            rise_sample   <= sync1 && (count_next == P1 || count_next == P2);
            rise_transfer <= sync1 && in_transfer(count_next);
            rise_g4       <= sync1 && (level_next || count_next == P1 || count_next == P2);
            rise_o4       <= sync1 && !level_next && in_transfer(count_next);
            // Cs takes O through P4, in every quiet-mode cycle; the share's rising half
            // spans P5, so the share opens at P1 rise, before the next cycle starts
            rise_samp     <= sync1 && cycle_quiet && count_next == P4;
            rise_share    <= sync1 && count_next == P5;
        end
    end

    // count of complete updates
    // Only a cycle that began with BOR_N high counts, so a brown-out that ends inside a
    // cycle costs that cycle as well as the next two. The count is also cleared at any edge
    // with run low: a runt on EN can clear run through its own gate yet miss these flops,
    // and run only returns two edges later.
    always_ff @(posedge clk or negedge count_enable) begin
        if (!count_enable) begin
            cycles      <= 2'd0;
            whole_cycle <= 1'b0;
        end else if (!run) begin
            cycles      <= 2'd0;
            whole_cycle <= 1'b0;
        end else if (cycle_start) begin
            // Saturates at two complete cycles. The first hold update starts from
            // the cleared output, 0.6 V from O, and can end about 7 % off at ss;
            // the second starts near O and settles, so READY waits for it.
            if (setting_change)
                cycles <= 2'd0;
            else if (run && whole_cycle && count == P5 && !cycles[1])
                cycles <= cycles + 2'd1;
            whole_cycle <= 1'b1;
        end
    end

    // Quiet mode averages only once READY is up, so the updates behind READY stay direct.
    assign averaging = cycle_quiet & cycles[1];

    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            fall_az   <= 1'b0;
            fall_e2   <= 1'b0;
            fall_g2   <= 1'b0;
            fall_g4   <= 1'b0;
            fall_o4   <= 1'b0;
            fall_hi   <= 1'b0;
            fall_hold <= 1'b0;
            fall_share <= 1'b0;
        end else begin
            fall_az   <= run && (count == P5 || count == P1);
            fall_e2   <= run && (count == P1 || count == P2);
            fall_g2   <= run && in_transfer(count);
            fall_g4   <= run && (cycle_level || count == P1 || count == P2);
            fall_o4   <= run && !cycle_level && in_transfer(count);
            fall_hi   <= run && (count == P1 || count == P2);
            fall_hold <= run && count == P4 && !averaging;
            fall_share <= run && count == P5 && averaging;
        end
    end

    // G3 switches with E2 and O3 with G2, so they share these outputs. At level 0, G4 and
    // O4 follow them too; at level 1, G4 stays closed and O4 open. Across a level change
    // at P1 rise, O4 opens at that edge and G4 moves only at P1 fall or P3 rise.
    assign az = rise_sample & fall_az;
    assign e2 = rise_sample & fall_e2;
    assign g2 = rise_transfer & fall_g2;
    assign g4 = rise_g4 & fall_g4;
    assign o4 = rise_o4 & fall_o4;

    assign hi   = fall_hi;
    assign hold = fall_hold;
    assign samp = rise_samp;
    assign share = rise_share & fall_share;

    assign {t4, t3, t2, t1, t0} = cycle_trim;

    assign az_b   = ~az;
    assign e2_b   = ~e2;
    assign hi_b   = ~hi;
    assign g2_b   = ~g2;
    assign g4_b   = ~g4;
    assign o4_b   = ~o4;
    assign t4_b   = ~t4;
    assign t3_b   = ~t3;
    assign t2_b   = ~t2;
    assign t1_b   = ~t1;
    assign t0_b   = ~t0;
    assign hold_b = ~hold;
    assign samp_b = ~samp;
    assign share_b = ~share;

    assign bias_en = run;
    assign clear   = ~run;

    // READY also falls at once with any reset, no later than CLEAR acts on VREF.
    assign ready = cycles[1] & run & enable & bor_n;

endmodule
