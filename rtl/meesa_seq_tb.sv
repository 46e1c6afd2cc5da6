// Self-checking testbench of the sequencer inside the behavioural model
`timescale 1ns / 1ps

module meesa_seq_tb;

    parameter real VDD = 1.8;
    parameter real TEMP_C = 27.0;

    localparam int OUTPUTS = 31;
    localparam int SEGMENTS = 512;
    localparam real READY_TOLERANCE = 0.01;

    real vdd = 0.0;
    logic clk = 1'b0;
    logic en = 1'b0;
    real vref;
    logic ready;

    meesa_model #(.TEMP_C(TEMP_C)) dut (.vdd(vdd), .clk(clk), .en(en), .vref(vref), .ready(ready));

    // g3 switches with e2 and o3 with g2, so their checks are those of e2 and g2.
    wire az = dut.seq.az;
    wire e2 = dut.seq.e2;
    wire hi = dut.seq.hi;
    wire g2 = dut.seq.g2;
    wire g4 = dut.seq.g4;
    wire o4 = dut.seq.o4;
    wire hold = dut.seq.hold;
    wire samp = dut.seq.samp;
    wire share = dut.seq.share;
    wire clear = dut.seq.clear;
    wire bor = dut.seq.bor_n;
    wire enable = dut.seq.en & dut.seq.por_n;

    wire [OUTPUTS-1:0] outputs = {
        dut.seq.az, dut.seq.az_b, dut.seq.e2, dut.seq.e2_b, dut.seq.hi, dut.seq.hi_b,
        dut.seq.g2, dut.seq.g2_b, dut.seq.g4, dut.seq.g4_b, dut.seq.o4, dut.seq.o4_b,
        dut.seq.t4, dut.seq.t4_b, dut.seq.t3, dut.seq.t3_b, dut.seq.t2, dut.seq.t2_b,
        dut.seq.t1, dut.seq.t1_b, dut.seq.t0, dut.seq.t0_b,
        dut.seq.hold, dut.seq.hold_b, dut.seq.samp, dut.seq.samp_b, dut.seq.share, dut.seq.share_b,
        dut.seq.clear, dut.seq.bias_en, dut.seq.ready
    };

    string names [OUTPUTS] = '{"az", "az_b", "e2", "e2_b", "hi", "hi_b", "g2", "g2_b",
                               "g4", "g4_b", "o4", "o4_b", "t4", "t4_b", "t3", "t3_b",
                               "t2", "t2_b", "t1", "t1_b", "t0", "t0_b",
                               "hold", "hold_b", "samp", "samp_b", "share", "share_b",
                               "clear", "bias_en", "ready"};

    localparam logic [OUTPUTS-1:0] RESET_OUTPUTS = 31'b010101010101_0101010101_010101_100;

    // failures, one a check and case
    int failures = 0;
    int cases = 0;
    string case_name = "";
    string failed [$];

    function automatic void fail(input string check, input string text);
        string key = {case_name, "/", check};
        foreach (failed[i])
            if (failed[i] == key)
                return;
        failed.push_back(key);
        failures++;
        $display("FAIL %s: %s: %s at %0.3f us", case_name, check, text, $realtime / 1000.0);
    endfunction

    // expected position and settings
    // h counts half-periods from the first rising edge with the sequencer enabled. At
    // h = 2 BIAS_EN rises and cycle k = 0 starts at half-period c = -4, with two warm-up
    // periods of P1 before its own P1 at c = 0. A cycle is 12 half-periods at level 0 and
    // 16 at level 1, whose third and fourth P3 periods are c = 8 to 11.
    int h = -1;
    int k = 0;
    int c = 0;

    // LEVEL, QUIET and TRIM as the two synchroniser stages and the cycle's register hold
    // them. The register takes the second stage at every rising edge that starts a P1
    // period, the warm-up's included.
    logic [6:0] setting_first = '0;
    logic [6:0] setting_second = '0;
    logic [6:0] setting = '0;
    logic previous_level = 1'b0;

    // complete updates since the last reset, brown-out or change of setting
    int updates = 0;
    bit whole_cycle = 1'b0;
    int ready_cycles = 0;

    // hold and share for the current cycle, as decided at P4 fall and P5 fall
    bit hold_due = 1'b1;
    bit share_due = 1'b0;

    function automatic logic cycle_level;
        return setting[6];
    endfunction

    function automatic logic cycle_quiet;
        return setting[5];
    endfunction

    // READY up in quiet mode, with the count kept since this cycle's P1 rise
    function automatic bit averaging;
        return cycle_quiet() && updates == 2 && bor === 1'b1;
    endfunction

    function automatic int cycle_halves;
        return cycle_level() ? 16 : 12;
    endfunction

    // half-period c with the level-1 third and fourth P3 periods folded onto the second
    function automatic int folded(input int half);
        if (!cycle_level() || half < 8)
            return half;
        return half >= 12 ? half - 4 : 7;
    endfunction

    task automatic forget_position;
        h = -1;
        k = 0;
        c = 0;
        setting_first = '0;
        setting_second = '0;
        setting = '0;
        previous_level = 1'b0;
        updates = 0;
        whole_cycle = 1'b0;
        ready_cycles = 0;
        hold_due = 1'b1;
        share_due = 1'b0;
    endtask

    task automatic lose_updates;
        updates = 0;
        whole_cycle = 1'b0;
        ready_cycles = 0;
    endtask

    task automatic rising_edge;
        logic [6:0] taken;
        bit cycle_start, cycle_end;
        h = h < 0 ? 0 : h + 1;
        taken = setting_second;
        setting_second = setting_first;
        setting_first = {dut.level, dut.quiet, dut.trim};
        if (h < 2)
            return;

        if (h == 2) begin
            k = 0;
            c = -4;
        end else begin
            c++;
            if (c == cycle_halves()) begin
                k++;
                c = 0;
            end
        end

        cycle_start = (k == 0 && (c == -4 || c == -2)) || c == 0;
        cycle_end = k > 0 && c == 0;
        if (!cycle_start)
            return;
        previous_level = cycle_level();
        if (taken != setting) begin
            setting = taken;
            updates = 0;
            ready_cycles = 0;
        end else if (cycle_end && whole_cycle && bor === 1'b1 && updates < 2) begin
            updates++;
        end
        if (bor === 1'b1)
            whole_cycle = 1'b1;
        if (cycle_end)
            ready_cycles = updates == 2 ? ready_cycles + 1 : 0;
    endtask

    task automatic falling_edge;
        h++;
        if (h < 2)
            return;
        c++;
        if (folded(c) == 9)
            hold_due = !averaging();
        if (folded(c) == 11)
            share_due = averaging();
    endtask

    // clock
    real period = 10000.0;
    real edge_time = 0.0;
    real en_fall_time = -1.0;
    real bor_fall_time = -1.0;

    // The model steps every 20 ns. The clock starts 10 ns late so that no edge meets a
    // step, where the power-on reset releases, and the order of the two would decide the
    // synchroniser.
    initial begin
        #10;
        forever begin
            #(period / 4) compare();
            #(period / 4);
            edge_time = $realtime;
            if (!clk) begin
                if (enable === 1'b1)
                    rising_edge();
            end else if (enable === 1'b1 && h >= 0) begin
                falling_edge();
            end
            clk = ~clk;
        end
    end

    always @(negedge enable) forget_position();

    always @(negedge bor) begin
        bor_fall_time = $realtime;
        lose_updates();
    end

    function automatic string phase_name(input int half);
        string halves [2] = '{"first half", "second half"};
        string phases [7] = '{"P1", "P2", "P3 first period", "P3 second period", "P4", "P5", ""};
        if (half < 0)
            return $sformatf("warm-up P1, %s", halves[(half + 4) % 2]);
        if (cycle_level() && half >= 8)
            return half < 10 ? $sformatf("P3 third period, %s", halves[half % 2])
                 : half < 12 ? $sformatf("P3 fourth period, %s", halves[half % 2])
                             : $sformatf("%s, %s", phases[(half - 4) / 2], halves[half % 2]);
        return $sformatf("%s, %s", phases[half / 2], halves[half % 2]);
    endfunction

    function automatic logic [OUTPUTS-1:0] expected;
        int f;
        bit first;
        logic s_az, s_e2, s_hi, s_g2, s_g4, s_o4, s_hold, s_samp, s_share, s_ready;
        logic [4:0] s_trim;
        if (h < 2)
            return RESET_OUTPUTS;
        f = folded(c);
        first = k == 0;
        s_az = first ? (c >= -3 && c <= 2) : (c >= 0 && c <= 2);
        s_e2 = first ? (c >= -3 && c <= 3) : (c >= 1 && c <= 3);
        s_hi = first ? (c >= -3 && c <= 4) : (c >= 1 && c <= 4);
        s_g2 = f >= 5;
        s_hold = (f == 9 || f == 10) && hold_due;
        s_samp = (f == 8 || f == 9) && cycle_quiet();
        s_share = f == 11 && share_due;

        // g4 keeps the last cycle's level through the first half of P1
        if (first && c < 4)
            s_g4 = c >= -3;
        else if (c == 0)
            s_g4 = previous_level;
        else
            s_g4 = (c >= 1 && c <= 3) || cycle_level();
        s_o4 = s_g2 && !cycle_level();

        s_trim = setting[4:0];
        s_ready = updates == 2 && bor === 1'b1;
        return {s_az, ~s_az, s_e2, ~s_e2, s_hi, ~s_hi, s_g2, ~s_g2, s_g4, ~s_g4, s_o4, ~s_o4,
                s_trim[4], ~s_trim[4], s_trim[3], ~s_trim[3], s_trim[2], ~s_trim[2],
                s_trim[1], ~s_trim[1], s_trim[0], ~s_trim[0],
                s_hold, ~s_hold, s_samp, ~s_samp, s_share, ~s_share, 1'b0, 1'b1, s_ready};
    endfunction

    function automatic string where_now;
        if (h < 2)
            return "before the bias";
        return $sformatf("%s of cycle %0d, level %0d, quiet %0d, code %0d", phase_name(c), k + 1,
                         cycle_level(), cycle_quiet(), setting[4:0]);
    endfunction

    // every output against its expected value, mid-way between clock edges
    // Below 1 V of supply no logic on the chip reads these levels, so they are not judged.
    task automatic compare;
        logic [OUTPUTS-1:0] want;
        if (vdd < 1.0)
            return;
        want = enable === 1'b1 ? expected() : RESET_OUTPUTS;
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[OUTPUTS-1-i] !== want[OUTPUTS-1-i])
                fail({names[i], " waveform"}, $sformatf("%s is %b, expected %b, %s", names[i],
                     outputs[OUTPUTS-1-i], want[OUTPUTS-1-i], where_now()));
    endtask

    // A change caused by EN, the power-on reset or the brown-out is exempt from the edge
    // checks.
    function automatic bit by_reset;
        return enable !== 1'b1 || $realtime == en_fall_time || $realtime == bor_fall_time;
    endfunction

    // outputs move only at clock edges, or with the reset
    always @(outputs)
        if (!by_reset() && $realtime != edge_time)
            fail("change between edges", $sformatf("outputs moved to %b between clock edges", outputs));

    // The two controls of a switch are never both high or both low once the inverters
    // have settled, 1 ps after any change.
    always @(outputs) begin
        #0.001;
        if (vdd >= 1.0)
            for (int i = 0; i < OUTPUTS - 3; i += 2)
                if (outputs[OUTPUTS-1-i] === outputs[OUTPUTS-2-i])
                    fail({names[i], " complement"}, $sformatf("%s and %s both %b", names[i],
                         names[i+1], outputs[OUTPUTS-1-i]));
    end

    // break before make: e2 and g2, g4 and o4, never together, at least half a period apart
    function automatic void check_gap(input string opened, input string closed, input real opened_at,
                                      input real closed_at, input real bound);
        if (closed_at - opened_at < bound)
            fail({opened, " to ", closed, " gap"}, $sformatf("%s closed %0.3f us after %s opened", closed,
                 (closed_at - opened_at) / 1000.0, opened));
    endfunction

    real e2_open = -1.0e12;
    real g2_open = -1.0e12;
    real g4_open = -1.0e12;
    real o4_open = -1.0e12;

    always @(negedge e2) e2_open = $realtime;
    always @(negedge g2) g2_open = $realtime;
    always @(negedge g4) g4_open = $realtime;
    always @(negedge o4) o4_open = $realtime;

    always @(e2 or g2)
        if (e2 === 1'b1 && g2 === 1'b1)
            fail("e2 with g2", "e2 and g2 closed together");

    always @(posedge g2)
        check_gap("e2", "g2", e2_open, $realtime, period / 2 - 1.0);

    always @(posedge e2)
        check_gap("g2", "e2", g2_open, $realtime, period / 2 - 1.0);

    always @(g4 or o4)
        if (g4 === 1'b1 && o4 === 1'b1)
            fail("g4 with o4", "g4 and o4 closed together");

    always @(posedge o4)
        check_gap("g4", "o4", g4_open, $realtime, period / 2 - 1.0);

    always @(posedge g4)
        check_gap("o4", "g4", o4_open, $realtime, period / 2 - 1.0);

    // az opens first off X, at a falling edge, while E is driven through e2 and hi
    real az_open = -1.0e12;
    real x_change = -1.0e12;

    always @(e2 or hi or g2) begin
        if (!by_reset() && $realtime - az_open < period / 2 - 1.0)
            fail("az first off X", $sformatf("e2, hi or g2 moved %0.3f us after az opened",
                 ($realtime - az_open) / 1000.0));
        x_change = $realtime;
    end

    always @(negedge az)
        if (!by_reset()) begin
            az_open = $realtime;
            if ($realtime != edge_time || clk !== 1'b0)
                fail("az at the sampling instant", "az opened off a falling clock edge");
            if ($realtime - x_change < period / 2 - 1.0)
                fail("az first off X", $sformatf("az opened %0.3f us after e2, hi or g2 moved",
                     ($realtime - x_change) / 1000.0));
            if (e2 !== 1'b1 || hi !== 1'b1 || g2 !== 1'b0)
                fail("az first off X", $sformatf("az opened with e2 %b, hi %b, g2 %b", e2, hi, g2));
        end

    // six periods from P1 rise to P1 rise at level 0, eight at level 1
    real az_close = -1.0;

    always @(negedge enable) az_close = -1.0;

    always @(posedge az)
        if (!by_reset()) begin
            if (az_close >= 0.0 && k >= 2 && $rtoi(($realtime - az_close) / period + 0.5) != 6 + 2 * previous_level)
                fail("cycle length", $sformatf("cycle of %0.2f periods at level %0d",
                     ($realtime - az_close) / period, previous_level));
            az_close = k >= 1 ? $realtime : -1.0;
        end

    // hold closed from P4 fall to P5 fall only, and never in an averaging cycle
    always @(posedge hold) begin
        if ($realtime != edge_time || clk !== 1'b0 || h < 2 || folded(c) != 9)
            fail("hold window", "hold closed other than at P4 fall");
        if (averaging())
            fail("hold while averaging", "hold closed in an averaging cycle");
    end

    always @(negedge hold)
        if (!by_reset() && ($realtime != edge_time || clk !== 1'b0 || h < 2 || folded(c) != 11))
            fail("hold window", "hold opened other than at P5 fall");

    // samp closed from P4 rise to P5 rise in quiet-mode cycles only
    always @(posedge samp)
        if ($realtime != edge_time || clk !== 1'b1 || h < 2 || folded(c) != 8 || !cycle_quiet())
            fail("samp window", "samp closed other than at P4 rise of a quiet-mode cycle");

    always @(negedge samp)
        if (!by_reset() && ($realtime != edge_time || clk !== 1'b1 || h < 2 || folded(c) != 10))
            fail("samp window", "samp opened other than at P5 rise");

    // share closed from P5 fall to the next P1 rise in averaging cycles only
    always @(posedge share)
        if ($realtime != edge_time || clk !== 1'b0 || h < 2 || folded(c) != 11 || !averaging())
            fail("share window", "share closed other than at P5 fall of an averaging cycle");

    always @(negedge share)
        if (!by_reset() && ($realtime != edge_time || clk !== 1'b1 || h < 2 || c != 0))
            fail("share window", "share opened other than at P1 rise");

    // break before make: samp and share, share and hold, never together, at least half a
    // period apart
    // The gaps are taken 1 ps after the closing edge, once an opening at the same edge
    // has been recorded.
    real samp_open = -1.0e12;
    real share_open = -1.0e12;
    real hold_open = -1.0e12;

    always @(negedge samp) samp_open = $realtime;
    always @(negedge share) share_open = $realtime;
    always @(negedge hold) hold_open = $realtime;

    always @(samp or share)
        if (samp === 1'b1 && share === 1'b1)
            fail("samp with share", "samp and share closed together");

    always @(share or hold)
        if (share === 1'b1 && hold === 1'b1)
            fail("share with hold", "share and hold closed together");

    always @(posedge share) begin
        #0.001;
        check_gap("samp", "share", samp_open, $realtime - 0.001, period / 2 - 0.001);
        check_gap("hold", "share", hold_open, $realtime - 0.001, period / 2 - 0.001);
    end

    always @(posedge samp) begin
        #0.001;
        check_gap("share", "samp", share_open, $realtime - 0.001, period / 2 - 0.001);
    end

    always @(posedge hold) begin
        #0.001;
        check_gap("share", "hold", share_open, $realtime - 0.001, period / 2 - 0.001);
    end

    // READY falls no later than CLEAR rises
    always @(posedge clear) begin
        #0.001;
        if (ready !== 1'b0)
            fail("READY before CLEAR", "CLEAR rose with READY still high");
    end

    // every flop and output reset while EN is low
    task automatic check_reset(input string when);
        logic [44:0] flops;
        flops = {dut.seq.sync1, dut.seq.run, dut.seq.warm, dut.seq.count, dut.seq.cycles,
                 dut.seq.whole_cycle, dut.seq.level_sync1, dut.seq.level_sync2, dut.seq.cycle_level,
                 dut.seq.quiet_sync1, dut.seq.quiet_sync2, dut.seq.cycle_quiet,
                 dut.seq.trim_sync1, dut.seq.trim_sync2, dut.seq.cycle_trim,
                 dut.seq.rise_sample, dut.seq.rise_transfer, dut.seq.rise_g4, dut.seq.rise_o4,
                 dut.seq.rise_samp, dut.seq.rise_share,
                 dut.seq.fall_az, dut.seq.fall_e2, dut.seq.fall_g2, dut.seq.fall_g4, dut.seq.fall_o4,
                 dut.seq.fall_hi, dut.seq.fall_hold, dut.seq.fall_share};
        if (flops !== '0)
            fail("flops reset", $sformatf("flops %b %s", flops, when));
        if (outputs !== RESET_OUTPUTS)
            fail("outputs reset", $sformatf("outputs %b %s", outputs, when));
        if (ready !== 1'b0)
            fail("READY low", $sformatf("READY %b %s", ready, when));
    endtask

    // VREF while READY is asserted, each restart its own segment
    // A segment is judged once its clock's final value is known.
    int segment = -1;
    string segment_name [SEGMENTS];
    real segment_low [SEGMENTS];
    real segment_high [SEGMENTS];
    real segment_low_time [SEGMENTS];
    real segment_high_time [SEGMENTS];
    int segment_samples [SEGMENTS];

    task automatic start_segment(input string name);
        segment++;
        if (segment >= SEGMENTS)
            $fatal(1, "more than %0d cases", SEGMENTS);
        segment_name[segment] = name;
        segment_samples[segment] = 0;
        segment_low[segment] = 1.0e9;
        segment_high[segment] = -1.0e9;
    endtask

    // Each setting is judged against its own settled VREF. A sample takes the setting of
    // the last update, so READY's fall at the registering edge still counts against the old
    // setting, and a case that changes setting goes on in a segment of its own.
    int segment_key [SEGMENTS];
    int update_key = 16;
    real settled [64];
    bit settled_valid [64];

    always @(posedge hold or posedge share)
        update_key = {dut.seq.cycle_level, dut.seq.cycle_trim};

    task automatic watch;
        if (segment < 0 || ready !== 1'b1 || enable !== 1'b1)
            return;
        if (vref != vref) begin
            fail("VREF a number", "VREF is not a number while READY is asserted");
            return;
        end
        if (ready_cycles >= 2) begin
            settled[update_key] = vref;
            settled_valid[update_key] = 1'b1;
        end
        if (segment_samples[segment] > 0 && update_key != segment_key[segment])
            start_segment($sformatf("%s, then level %0d, code %0d", segment_name[segment],
                                    update_key[5], update_key[4:0]));
        if (segment_samples[segment] == 0)
            segment_key[segment] = update_key;
        segment_samples[segment]++;
        if (vref < segment_low[segment]) begin
            segment_low[segment] = vref;
            segment_low_time[segment] = $realtime;
        end
        if (vref > segment_high[segment]) begin
            segment_high[segment] = vref;
            segment_high_time[segment] = $realtime;
        end
    endtask

    always @(vref or ready) watch();
    always #100 watch();

    task automatic judge(input int first, input string clock);
        string saved = case_name;
        real worst = 0.0;
        real final_vref;
        for (int s = first; s <= segment; s++) begin
            case_name = segment_name[s];
            if (segment_samples[s] == 0)
                continue;
            if (!settled_valid[segment_key[s]]) begin
                fail("settled VREF", $sformatf("READY at level %0d, code %0d, which never held two cycles",
                     segment_key[s] >> 5, segment_key[s] & 31));
                continue;
            end
            final_vref = settled[segment_key[s]];
            if (!(final_vref > 0.3 && final_vref < 1.5))
                fail("final VREF", $sformatf("VREF settled at %0.5f V", final_vref));
            if (final_vref - segment_low[s] > worst * final_vref)
                worst = (final_vref - segment_low[s]) / final_vref;
            if (segment_high[s] - final_vref > worst * final_vref)
                worst = (segment_high[s] - final_vref) / final_vref;
            if (final_vref - segment_low[s] > READY_TOLERANCE * final_vref)
                fail("READY honest", $sformatf("READY with VREF %0.5f V at %0.3f us, settled %0.5f V",
                     segment_low[s], segment_low_time[s] / 1000.0, final_vref));
            else if (segment_high[s] - final_vref > READY_TOLERANCE * final_vref)
                fail("READY honest", $sformatf("READY with VREF %0.5f V at %0.3f us, settled %0.5f V",
                     segment_high[s], segment_high_time[s] / 1000.0, final_vref));
        end
        $display("%s: VREF at level 0, code 16 settles at %0.5f V; at most %0.3f %% from the settled value of its setting while READY is asserted",
                 clock, settled[16], worst * 100.0);
        case_name = saved;
    endtask

    // stimulus
    // k_low and k_high bound the cycle since the restart, c_target is the half-period in it.
    task automatic wait_position(input int k_low, input int k_high, input int c_target);
        bit found = 1'b0;
        while (!found) begin
            @(clk);
            found = h >= 2 && k >= k_low && k <= k_high && c == c_target;
        end
    endtask

    // READY asserted through a whole cycle, then the half-period c_target
    task automatic wait_ready(input int c_target);
        bit found = 1'b0;
        while (!found) begin
            @(clk);
            found = h >= 2 && ready_cycles >= 2 && c == c_target;
        end
    endtask

    task automatic open_case(input string name);
        case_name = name;
        cases++;
        start_segment(name);
    endtask

    task automatic restart(input string name);
        open_case(name);
        en = 1'b1;
    endtask

    // EN low for a number of periods, from an offset into a position of a cycle
    task automatic pulse(input string clock, input string where, input int k_low, input int k_high,
                         input int c_target, input real offset, input real periods);
        string length = periods < 0.01 ? $sformatf("%0.0f ns", periods * period)
                                       : $sformatf("%0.1f periods", periods);
        string name = $sformatf("%s, EN low %s from %0.2f into %s", clock, length, offset, where);
        wait_position(k_low, k_high, c_target);
        #(offset * period);
        case_name = name;
        en_fall_time = $realtime;
        en = 1'b0;
        #1 check_reset("1 ns after EN fell");
        #(periods * period - 2.0) check_reset("1 ns before EN rose");
        #1 restart(name);
    endtask

    // new LEVEL, QUIET and code, from an offset into a half-period of a cycle with READY up
    task automatic change_setting(input string where, input int c_target, input real offset,
                                  input logic new_level, input logic new_quiet,
                                  input logic [4:0] new_trim);
        string name;
        if (dut.quiet || new_quiet)
            name = $sformatf({"level %0d, quiet %0d, code %0d to level %0d, quiet %0d, code %0d, ",
                              "%0.2f into %s"}, dut.level, dut.quiet, dut.trim, new_level, new_quiet,
                             new_trim, offset, where);
        else
            name = $sformatf("level %0d, code %0d to level %0d, code %0d, %0.2f into %s",
                             dut.level, dut.trim, new_level, new_trim, offset, where);
        wait_ready(c_target);
        #(offset * period);
        open_case(name);
        dut.level = new_level;
        dut.quiet = new_quiet;
        dut.trim = new_trim;

        // The next case waits for this setting to be registered, or it could be undone
        // in the synchroniser and never be seen.
        while (setting !== {new_level, new_quiet, new_trim})
            @(clk);
    endtask

    task automatic set_inputs(input string where, input int c_target, input real offset,
                              input logic new_level, input logic [4:0] new_trim);
        change_setting(where, c_target, offset, new_level, dut.quiet, new_trim);
    endtask

    task automatic set_quiet(input string where, input int c_target, input real offset,
                             input logic new_quiet);
        change_setting(where, c_target, offset, dut.level, new_quiet, dut.trim);
    endtask

    // LEVEL high or low for a while, then back
    task automatic level_pulse(input string where, input int c_target, input real offset,
                               input real periods);
        string name = $sformatf("LEVEL at %0d for %0.1f periods from %0.2f into %s",
                                !dut.level, periods, offset, where);
        wait_ready(c_target);
        #(offset * period);
        open_case(name);
        dut.level = !dut.level;
        #(periods * period) dut.level = !dut.level;
    endtask

    // QUIET high or low for a while, then back
    task automatic quiet_pulse(input string where, input int c_target, input real offset,
                               input real periods);
        string name = $sformatf("level %0d, QUIET at %0d for %0.1f periods from %0.2f into %s",
                                dut.level, !dut.quiet, periods, offset, where);
        wait_ready(c_target);
        #(offset * period);
        open_case(name);
        dut.quiet = !dut.quiet;
        #(periods * period) dut.quiet = !dut.quiet;
    endtask

    // BOR_N low for a length, from an offset into a half-period of a cycle with READY up
    task automatic brown_out(input string where, input int c_target, input real offset,
                             input real length_ns);
        string name = $sformatf("level %0d%s, BOR_N low %0.1f ns from %0.2f into %s", dut.level,
                                dut.quiet ? ", quiet" : "", length_ns, offset, where);
        wait_ready(c_target);
        #(offset * period);
        open_case(name);
        dut.bor_n = 1'b0;
        #0.001;
        if (ready !== 1'b0)
            fail("READY with BOR_N", "READY still high 1 ps after BOR_N fell");
        #(length_ns - 0.001) dut.bor_n = 1'b1;
    endtask

    // each phase's first rising edge, c, at level 0 and at level 1
    int starts [6] = '{0, 2, 4, 6, 8, 10};
    string phases [6] = '{"P1", "P2", "P3 first period", "P3 second period", "P4", "P5"};
    int starts_level1 [8] = '{0, 2, 4, 6, 8, 10, 12, 14};
    string phases_level1 [8] = '{"P1", "P2", "P3 first period", "P3 second period", "P3 third period",
                                 "P3 fourth period", "P4", "P5"};
    real lengths [3] = '{0.3, 1.0, 3.0};
    real runts [2] = '{2.0, 20.0};
    real periods_ns [2] = '{12500.0, 8333.333};
    string clock_names [2] = '{"80 kHz", "120 kHz"};

    task automatic clock_block(input string clock, input int offsets);
        int first = segment;
        real offset;

        // EN low in every phase once READY has held for a cycle
        for (int o = 0; o < offsets; o++)
            for (int p = 0; p < 6; p++)
                foreach (lengths[l]) begin
                    offset = o == 0 ? 0.65 : 0.15;
                    pulse(clock, phases[p], 3, 1000, starts[p], offset, lengths[l]);
                end

        // runts on EN, too short for most of a clock phase
        foreach (runts[r])
            for (int p = 0; p < 6; p++)
                pulse(clock, phases[p], 3, 1000, starts[p], 0.65, runts[r] / period);

        // and before READY, in the warm-up, the first sample and the second update
        pulse(clock, "the warm-up", 0, 0, -2, 0.65, 1.0);
        pulse(clock, "P2 of the first cycle", 0, 0, 2, 0.65, 0.3);
        pulse(clock, "P4 of the second cycle", 1, 1, 8, 0.65, 3.0);

        wait_position(3, 3, 11);
        #(0.3 * period) judge(first, clock);
    endtask

    // level, trim and brown-out at 100 kHz
    real brown_outs [5] = '{2.0, 20.0, 3000.0, 10000.0, 30000.0};

    task automatic settings_block;
        int first = segment + 1;

        // level changes both ways, from several phases
        set_inputs("P3 second period", 7, 0.65, 1'b1, 5'd16);
        set_inputs("P5 of a level-1 cycle", 14, 0.65, 1'b0, 5'd16);
        set_inputs("P4", 9, 0.15, 1'b1, 5'd16);
        set_inputs("P1 of a level-1 cycle", 0, 0.15, 1'b0, 5'd16);
        set_inputs("P5", 11, 0.65, 1'b1, 5'd16);

        // at level 1: EN low in every phase, the third P3 period among them
        foreach (starts_level1[p])
            pulse("100 kHz, level 1", phases_level1[p], 3, 1000, starts_level1[p], 0.65, 1.0);
        pulse("100 kHz, level 1", "the warm-up", 0, 0, -2, 0.65, 1.0);
        foreach (runts[r])
            pulse("100 kHz, level 1", phases_level1[4], 3, 1000, starts_level1[4], 0.65,
                  runts[r] / period);
        set_inputs("P3 third period", 9, 0.65, 1'b0, 5'd16);

        // trim changes, one bit and many, and with the level
        set_inputs("P2", 3, 0.15, 1'b0, 5'd17);
        set_inputs("P4", 8, 0.65, 1'b0, 5'd0);
        set_inputs("P1", 1, 0.65, 1'b0, 5'd31);
        set_inputs("P5", 10, 0.15, 1'b1, 5'd15);
        set_inputs("P3 third period", 8, 0.15, 1'b0, 5'd16);

        // LEVEL pulses, some too short for the synchroniser or missed by the register
        level_pulse("P3 first period", 4, 0.65, 0.3);
        level_pulse("P4", 9, 0.65, 1.0);
        level_pulse("P5", 10, 0.65, 1.0);
        level_pulse("P5", 11, 0.65, 1.0);
        level_pulse("P5", 10, 0.15, 3.0);
        level_pulse("P3 second period", 6, 0.65, 3.0);

        // brown-outs of several lengths in every phase, at both levels
        foreach (brown_outs[b])
            foreach (starts[p])
                brown_out(phases[p], starts[p] + 1, 0.65, brown_outs[b]);
        set_inputs("P1", 0, 0.65, 1'b1, 5'd16);
        foreach (brown_outs[b])
            brown_out(phases_level1[4], 9, 0.65, brown_outs[b]);
        brown_out("P5 of a level-1 cycle", 14, 0.15, 3000.0);

        // a brown-out over a level change, and a restart at the other level
        set_inputs("P2", 2, 0.65, 1'b0, 5'd16);
        #(2.0 * period) dut.bor_n = 1'b0;
        #(5.0 * period) dut.bor_n = 1'b1;
        wait_ready(5);
        #(0.65 * period);
        case_name = "EN low with LEVEL moving to 1";
        en_fall_time = $realtime;
        en = 1'b0;
        #(0.5 * period) dut.level = 1'b1;
        #(0.5 * period) restart(case_name);
        set_inputs("P3 first period", 5, 0.65, 1'b0, 5'd16);

        wait_ready(11);
        #(0.3 * period) judge(first, "100 kHz, level and trim");
    endtask

    // quiet mode at 100 kHz
    task automatic quiet_block;
        int first = segment + 1;

        // QUIET on and off from several phases at level 0, some while samp or share is closed
        set_quiet("P3 second period", 6, 0.15, 1'b1);
        set_quiet("P4, samp closed", 9, 0.15, 1'b0);
        set_quiet("P5, just before P1", 11, 0.35, 1'b1);
        set_quiet("P5, share closed", 11, 0.15, 1'b0);
        set_quiet("P1", 0, 0.15, 1'b1);
        set_quiet("P3 first period", 4, 0.15, 1'b0);
        set_quiet("P4", 8, 0.15, 1'b1);
        set_quiet("P1, just after share opened", 0, 0.05, 1'b0);
        set_quiet("P2", 2, 0.35, 1'b1);

        // QUIET pulses, all but one too short to be registered, and one that holds
        // through one registering edge
        quiet_pulse("P5, share closed", 11, 0.15, 0.3);
        quiet_pulse("P4, samp closed", 8, 0.15, 1.0);
        quiet_pulse("P5, just before P1", 11, 0.35, 1.0);
        quiet_pulse("P3 first period", 4, 0.15, 3.0);
        quiet_pulse("P3 second period", 6, 0.65, 3.0);

        // level and trim changes while averaging and together with QUIET
        set_inputs("P3 first period", 4, 0.15, 1'b1, 5'd16);
        set_inputs("P3 third period", 8, 0.15, 1'b1, 5'd21);
        change_setting("P4 of a level-1 cycle, samp closed", 12, 0.15, 1'b0, 1'b0, 5'd16);
        change_setting("P5", 11, 0.15, 1'b1, 1'b1, 5'd9);
        set_quiet("P5 of a level-1 cycle, share closed", 15, 0.15, 1'b0);
        set_quiet("P3 fourth period", 10, 0.15, 1'b1);

        // at level 1 in quiet mode: EN low in every phase and in the warm-up, runts while
        // samp or share is closed, and brown-outs of every length in P4 and in P5
        foreach (starts_level1[p])
            pulse("100 kHz, level 1, quiet", phases_level1[p], 3, 1000, starts_level1[p], 0.65,
                  1.0);
        pulse("100 kHz, level 1, quiet", "the warm-up", 0, 0, -2, 0.65, 1.0);
        foreach (runts[r]) begin
            pulse("100 kHz, level 1, quiet", phases_level1[6], 3, 1000, starts_level1[6], 0.65,
                  runts[r] / period);
            pulse("100 kHz, level 1, quiet", phases_level1[7], 3, 1000, starts_level1[7], 0.65,
                  runts[r] / period);
        end
        foreach (brown_outs[b]) begin
            brown_out(phases_level1[6], starts_level1[6], 0.65, brown_outs[b]);
            brown_out(phases_level1[7], starts_level1[7], 0.65, brown_outs[b]);
        end

        // the same at level 0, with brown-outs of every length in every phase
        set_inputs("P1 of a level-1 cycle", 0, 0.15, 1'b0, 5'd16);
        foreach (starts[p])
            foreach (lengths[l])
                pulse("100 kHz, quiet", phases[p], 3, 1000, starts[p], 0.65, lengths[l]);
        foreach (runts[r]) begin
            pulse("100 kHz, quiet", phases[4], 3, 1000, starts[4], 0.65, runts[r] / period);
            pulse("100 kHz, quiet", phases[5], 3, 1000, starts[5], 0.65, runts[r] / period);
        end
        pulse("100 kHz, quiet", "the warm-up", 0, 0, -2, 0.65, 1.0);
        pulse("100 kHz, quiet", "P4 of the second cycle", 1, 1, 8, 0.65, 3.0);
        foreach (brown_outs[b])
            foreach (starts[p])
                brown_out(phases[p], starts[p], 0.65, brown_outs[b]);

        // a brown-out over a QUIET change, and EN low while QUIET moves
        wait_ready(6);
        #(0.15 * period);
        open_case("BOR_N low over QUIET moving to 0");
        dut.quiet = 1'b0;
        #(0.5 * period) dut.bor_n = 1'b0;
        #(5.0 * period) dut.bor_n = 1'b1;
        wait_ready(5);
        #(0.65 * period);
        case_name = "EN low with QUIET moving to 1";
        en_fall_time = $realtime;
        en = 1'b0;
        #(0.5 * period) dut.quiet = 1'b1;
        #(0.5 * period) restart(case_name);
        set_quiet("P3 first period", 4, 0.15, 1'b0);

        wait_ready(11);
        #(0.3 * period) judge(first, "100 kHz, quiet mode");
    endtask

    // The whole run is about 76 ms of simulated time, so 150 ms means a hung wait.
    initial begin
        #150.0e6;
        $fatal(1, "simulation ran past 150 ms in case %s", case_name);
    end

    initial begin
        // power-up with EN high, the clock running
        en_fall_time = -1.0;
        restart("100 kHz, power-up with EN high");
        fork
            for (int i = 1; i <= 1000; i++)
                #100 vdd = VDD * i / 1000.0;
        join_none
        clock_block("100 kHz", 2);
        settings_block();
        quiet_block();

        // other clocks, each changed while EN is low
        foreach (periods_ns[i]) begin
            case_name = $sformatf("%s, clock change", clock_names[i]);
            en_fall_time = $realtime;
            en = 1'b0;
            #(1.5 * period) period = periods_ns[i];
            #(1.5 * period) check_reset("before the restart");
            @(posedge clk) #(0.3 * period);
            restart({clock_names[i], ", restart"});
            clock_block(clock_names[i], 1);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
