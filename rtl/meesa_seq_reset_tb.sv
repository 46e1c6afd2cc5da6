// Reset test of the sequencer, for the RTL and for the synthesised netlist
`timescale 1ns / 1ps

// One sequencer from time 0, with its own EN, power-on reset and clock
module meesa_seq_reset_case #(
    parameter string NAME = "",
    parameter real EN_RISE = 0.0,
    parameter real POR_RISE = 0.0,
    parameter real CLOCK_START = 0.0,
    parameter real EN_PULSE = 0.0,
    parameter real POR_DIP = 0.0,
    parameter real BOR_DIP = 0.0,
    parameter logic LEVEL = 1'b0,
    parameter logic QUIET = 1'b0,
    parameter logic [4:0] TRIM = 5'd16
) (
    output int unknown_outputs,
    output int ready_rises
);

    localparam real PERIOD = 10000.0;
    localparam int OUTPUTS = 31;

    logic clk, en, por_n, bor_n;
    wire level = LEVEL;
    wire quiet = QUIET;
    wire [4:0] trim = TRIM;

    wire az, az_b, e2, e2_b, hi, hi_b, g2, g2_b, g4, g4_b, o4, o4_b, hold, hold_b;
    wire samp, samp_b, share, share_b, clear, bias_en, ready;
    wire [4:0] t, t_b;

    meesa_seq dut (
        .clk(clk), .en(en), .por_n(por_n), .bor_n(bor_n), .level(level), .quiet(quiet),
        .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .az(az), .az_b(az_b), .e2(e2), .e2_b(e2_b), .hi(hi), .hi_b(hi_b),
        .g2(g2), .g2_b(g2_b), .g4(g4), .g4_b(g4_b), .o4(o4), .o4_b(o4_b),
        .t4(t[4]), .t4_b(t_b[4]), .t3(t[3]), .t3_b(t_b[3]), .t2(t[2]), .t2_b(t_b[2]),
        .t1(t[1]), .t1_b(t_b[1]), .t0(t[0]), .t0_b(t_b[0]),
        .hold(hold), .hold_b(hold_b), .samp(samp), .samp_b(samp_b), .share(share), .share_b(share_b),
        .clear(clear), .bias_en(bias_en), .ready(ready)
    );

    wire [OUTPUTS-1:0] outputs = {az, az_b, e2, e2_b, hi, hi_b, g2, g2_b, g4, g4_b, o4, o4_b,
                                  t[4], t_b[4], t[3], t_b[3], t[2], t_b[2], t[1], t_b[1], t[0], t_b[0],
                                  hold, hold_b, samp, samp_b, share, share_b, clear, bias_en, ready};

    string names [OUTPUTS] = '{"az", "az_b", "e2", "e2_b", "hi", "hi_b", "g2", "g2_b",
                               "g4", "g4_b", "o4", "o4_b", "t4", "t4_b", "t3", "t3_b",
                               "t2", "t2_b", "t1", "t1_b", "t0", "t0_b",
                               "hold", "hold_b", "samp", "samp_b", "share", "share_b",
                               "clear", "bias_en", "ready"};

    logic checking = 1'b0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    real last_release = 0.0;

    // stimulus
    initial begin
        clk = 1'b0;
        en = EN_RISE > 0.0 ? 1'b0 : 1'b1;
        por_n = POR_RISE > 0.0 ? 1'b0 : 1'b1;
        bor_n = POR_RISE > 0.0 ? 1'b0 : 1'b1;
        last_release = EN_RISE > POR_RISE ? EN_RISE : POR_RISE;
    end

    initial if (EN_RISE > 0.0) #(EN_RISE) en = 1'b1;
    initial if (POR_RISE > 0.0) #(POR_RISE) {por_n, bor_n} = 2'b11;

    initial begin
        #(CLOCK_START);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Later disturbances while running: EN low for 0.3 periods, the power-on reset low for
    // one period and the brown-out level low for 2 ns, each well after READY.
    initial if (EN_PULSE > 0.0) begin
        #(EN_PULSE) en = 1'b0;
        #(0.3 * PERIOD) en = 1'b1;
        last_release = $realtime;
    end

    initial if (POR_DIP > 0.0) begin
        #(POR_DIP) por_n = 1'b0;
        #(PERIOD) por_n = 1'b1;
        last_release = $realtime;
    end

    initial if (BOR_DIP > 0.0) begin
        #(BOR_DIP) bor_n = 1'b0;
        #2 bor_n = 1'b1;
        last_release = $realtime;
    end

    // Checking starts 10 ns in, to let the unit delays of the gate-level cells through.
    initial #10 checking = 1'b1;

    task automatic look;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[OUTPUTS-1-i] !== 1'b0 && outputs[OUTPUTS-1-i] !== 1'b1 && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("FAIL %s: %s is %b at %0.3f us", NAME, names[i], outputs[OUTPUTS-1-i],
                         $realtime / 1000.0);
            end
        end
    endtask

    always @(outputs) if (checking) look();
    always #100 if (checking) look();

    assign unknown_outputs = $countones(seen_unknown);

    // READY rises after the last release, or the sequencer never ran
    initial ready_rises = 0;
    always @(posedge ready) if ($realtime > last_release) ready_rises++;

endmodule

module meesa_seq_reset_tb;

    // every case runs at this QUIET
    parameter logic QUIET = 1'b0;

    localparam int CASES = 4;
    localparam real STOP = 900000.0;

    int unknown [CASES];
    int rises [CASES];
    string names [CASES] = '{"EN low at start", "EN high, power-on reset",
                             "EN high, no clock in reset", "EN and reset pulses"};

    meesa_seq_reset_case #(.NAME("EN low at start"), .EN_RISE(23300.0), .QUIET(QUIET))
        en_low_at_start (.unknown_outputs(unknown[0]), .ready_rises(rises[0]));

    meesa_seq_reset_case #(.NAME("EN high, power-on reset"), .POR_RISE(47100.0), .LEVEL(1'b1),
                           .QUIET(QUIET), .TRIM(5'd21))
        power_on_reset (.unknown_outputs(unknown[1]), .ready_rises(rises[1]));

    meesa_seq_reset_case #(.NAME("EN high, no clock in reset"), .POR_RISE(41700.0), .CLOCK_START(52200.0),
                           .QUIET(QUIET))
        no_clock_in_reset (.unknown_outputs(unknown[2]), .ready_rises(rises[2]));

    meesa_seq_reset_case #(.NAME("EN and reset pulses"), .EN_RISE(23300.0), .EN_PULSE(213700.0),
                           .POR_DIP(407100.0), .BOR_DIP(607100.0), .QUIET(QUIET), .TRIM(5'd10))
        pulses (.unknown_outputs(unknown[3]), .ready_rises(rises[3]));

    int total = 0;
    int idle = 0;

    initial begin
        #(STOP);
        for (int i = 0; i < CASES; i++) begin
            total += unknown[i];
            if (rises[i] == 0) begin
                $display("error: %s: READY never rose after the last release", names[i]);
                idle++;
            end
        end
        $display("unknown_outputs = %0d", total);
        if (idle > 0)
            $fatal(1, "%0d cases never ran", idle);
        $finish;
    end

endmodule
