// MEESA sequencer.
// Once EN has passed a two-flop synchroniser the bias is enabled and, after a
// warm-up held in P1, the reference runs six-period cycles in five phases
// (P1 reset, P2 sample, P3 transfer for two periods, P4 hold update, P5 release).
// A switch whose close and open edges differ is the AND of a rising-edge and a
// falling-edge flop, so no control can glitch. EN low or the power-on reset
// clears every flop at once, and READY rises after the second hold update.

module meesa_seq (
    input  logic clk,
    input  logic en,
    input  logic por_n,
    output logic az,
    output logic az_b,
    output logic e2,
    output logic e2_b,
    output logic hi,
    output logic hi_b,
    output logic g2,
    output logic g2_b,
    output logic hold,
    output logic hold_b,
    output logic clear,
    output logic bias_en,
    output logic ready
);

    localparam logic [2:0] P1 = 3'd0, P2 = 3'd1, P3A = 3'd2, P3B = 3'd3, P4 = 3'd4, P5 = 3'd5;

    // Extra P1 periods before the first sample, which then comes 35 us after
    // BIAS_EN. VCM alone needs 28 us to settle at ss, -40 C.
    localparam logic [1:0] WARM_PERIODS = 2'd2;

    logic       enable;
    logic       sync1, run;
    logic [1:0] warm;
    logic [2:0] count, count_next;
    logic [1:0] cycles;

    // rising-edge halves
    logic rise_sample, rise_transfer;

    // falling-edge halves and whole falling-edge controls
    logic fall_az, fall_e2, fall_g2, fall_hi, fall_hold;

    assign enable = en & por_n;

    // Phase of the period that the next rising edge starts. The first period
    // after the synchroniser is P1, which lasts until the warm-up is over.
    always_comb begin
        if (!run)
            count_next = P1;
        else if (count == P1 && warm != WARM_PERIODS)
            count_next = P1;
        else if (count == P5)
            count_next = P1;
        else
            count_next = count + 3'd1;
    end

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            sync1   <= 1'b0;
            run     <= 1'b0;
            warm    <= 2'd0;
            count   <= P1;
            cycles  <= 2'd0;
            rise_sample   <= 1'b0;
            rise_transfer <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
            count <= count_next;

            if (run && warm != WARM_PERIODS)
                warm <= warm + 2'd1;

            // Saturates at two complete cycles. The first hold update starts from
            // the cleared output, 0.6 V from O, and can end about 7 % off at ss;
            // the second starts near O and settles, so READY waits for it.
            if (run && count == P5 && !cycles[1])
                cycles <= cycles + 2'd1;

            // sync1 is the value that run takes at this edge
            rise_sample   <= sync1 && (count_next == P1 || count_next == P2);
            rise_transfer <= sync1 && (count_next == P3A || count_next == P3B || count_next == P4 || count_next == P5);
        end
    end

    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            fall_az   <= 1'b0;
            fall_e2   <= 1'b0;
            fall_g2   <= 1'b0;
            fall_hi   <= 1'b0;
            fall_hold <= 1'b0;
        end else begin
            fall_az   <= run && (count == P5 || count == P1);
            fall_e2   <= run && (count == P1 || count == P2);
            fall_g2   <= run && (count == P3A || count == P3B || count == P4 || count == P5);
            fall_hi   <= run && (count == P1 || count == P2);
            fall_hold <= run && count == P4;
        end
    end

    // G34 switches with E2 and O34 with G2, so they share these outputs.
    assign az = rise_sample & fall_az;
    assign e2 = rise_sample & fall_e2;
    assign g2 = rise_transfer & fall_g2;

    assign hi   = fall_hi;
    assign hold = fall_hold;

    assign az_b   = ~az;
    assign e2_b   = ~e2;
    assign hi_b   = ~hi;
    assign g2_b   = ~g2;
    assign hold_b = ~hold;

    assign bias_en = run;
    assign clear   = ~run;
    assign ready   = cycles[1];

endmodule
