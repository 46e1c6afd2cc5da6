// Self-checking testbench of the sequencer inside the behavioural model
`timescale 1ns / 1ps

module meesa_seq_tb;

    parameter real VDD = 1.8;
    parameter real TEMP_C = 27.0;

    localparam int OUTPUTS = 13;
    localparam int SEGMENTS = 128;
    localparam real READY_TOLERANCE = 0.01;

    real vdd = 0.0;
    logic clk = 1'b0;
    logic en = 1'b0;
    real vref;
    logic ready;

    meesa_model #(.TEMP_C(TEMP_C)) dut (.vdd(vdd), .clk(clk), .en(en), .vref(vref), .ready(ready));

    // g34 switches with e2 and o34 with g2, so their checks are those of e2 and g2.
    wire az = dut.seq.az;
    wire e2 = dut.seq.e2;
    wire hi = dut.seq.hi;
    wire g2 = dut.seq.g2;
    wire hold = dut.seq.hold;
    wire enable = dut.seq.en & dut.seq.por_n;

    wire [OUTPUTS-1:0] outputs = {
        dut.seq.az, dut.seq.az_b, dut.seq.e2, dut.seq.e2_b, dut.seq.hi, dut.seq.hi_b,
        dut.seq.g2, dut.seq.g2_b, dut.seq.hold, dut.seq.hold_b,
        dut.seq.clear, dut.seq.bias_en, dut.seq.ready
    };

    string names [OUTPUTS] = '{"az", "az_b", "e2", "e2_b", "hi", "hi_b", "g2", "g2_b",
                               "hold", "hold_b", "clear", "bias_en", "ready"};

    localparam logic [OUTPUTS-1:0] RESET_OUTPUTS = 13'b0101010101100;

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

    // clock and position
    // h counts half-periods from the first rising edge with the sequencer enabled. The
    // clock process moves it before each edge, so every check sees the new value.
    real period = 10000.0;
    int h = -1;
    real edge_time = 0.0;
    real en_fall_time = -1.0;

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
                    h = h < 0 ? 0 : h + 1;
            end else if (enable === 1'b1 && h >= 0) begin
                h = h + 1;
            end
            clk = ~clk;
        end
    end

    always @(negedge enable) h = -1;

    // A cycle is six periods from P1 rise (c = 0 to 11 in half-periods). The first one,
    // k = 0, starts with the bias two periods after enable and has two extra P1 periods
    // of warm-up, c = -4 to -1.
    function automatic int cycle_of(input int half);
        return half < 6 ? 0 : (half - 6) / 12;
    endfunction

    function automatic int slot_of(input int half);
        return half < 6 ? half - 6 : (half - 6) % 12;
    endfunction

    function automatic string phase_name(input int c);
        string halves [2] = '{"first half", "second half"};
        string phases [6] = '{"P1", "P2", "P3 first period", "P3 second period", "P4", "P5"};
        if (c < 0)
            return $sformatf("warm-up P1, %s", halves[(c + 4) % 2]);
        return $sformatf("%s, %s", phases[c / 2], halves[c % 2]);
    endfunction

    function automatic logic [OUTPUTS-1:0] expected(input int half);
        int k, c;
        logic s_az, s_e2, s_hi, s_g2, s_hold, s_run, s_ready;
        if (half < 2)
            return RESET_OUTPUTS;
        k = cycle_of(half);
        c = slot_of(half);
        s_run = 1'b1;
        s_az = k == 0 ? (c >= -3 && c <= 2) : (c >= 0 && c <= 2);
        s_e2 = k == 0 ? (c >= -3 && c <= 3) : (c >= 1 && c <= 3);
        s_hi = k == 0 ? (c >= -3 && c <= 4) : (c >= 1 && c <= 4);
        s_g2 = c >= 5;
        s_hold = c == 9 || c == 10;
        s_ready = k >= 2;
        return {s_az, ~s_az, s_e2, ~s_e2, s_hi, ~s_hi, s_g2, ~s_g2, s_hold, ~s_hold,
                ~s_run, s_run, s_ready};
    endfunction

    // every output against its expected value, mid-way between clock edges
    // Below 1 V of supply no logic on the chip reads these levels, so they are not judged.
    task automatic compare;
        logic [OUTPUTS-1:0] want;
        int k, c;
        string where;
        if (vdd < 1.0)
            return;
        want = enable === 1'b1 ? expected(h) : RESET_OUTPUTS;
        if (h < 2) begin
            where = "before the bias";
        end else begin
            k = cycle_of(h);
            c = slot_of(h);
            where = $sformatf("%s of cycle %0d", phase_name(c), k + 1);
        end
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[OUTPUTS-1-i] !== want[OUTPUTS-1-i])
                fail({names[i], " waveform"}, $sformatf("%s is %b, expected %b, %s", names[i],
                     outputs[OUTPUTS-1-i], want[OUTPUTS-1-i], where));
    endtask

    // A change caused by EN or the power-on reset is exempt from the edge checks.
    function automatic bit by_reset;
        return enable !== 1'b1 || $realtime == en_fall_time;
    endfunction

    // outputs move only at clock edges, or with the reset
    always @(outputs)
        if (!by_reset() && $realtime != edge_time)
            fail("change between edges", $sformatf("outputs moved to %b between clock edges", outputs));

    // e2 and g2 never together, at least half a period apart
    real e2_open = -1.0e12;
    real g2_open = -1.0e12;

    always @(negedge e2) e2_open = $realtime;
    always @(negedge g2) g2_open = $realtime;

    always @(e2 or g2)
        if (e2 === 1'b1 && g2 === 1'b1)
            fail("e2 with g2", "e2 and g2 closed together");

    always @(posedge g2)
        if ($realtime - e2_open < period / 2 - 1.0)
            fail("e2 to g2 gap", $sformatf("g2 closed %0.3f us after e2 opened", ($realtime - e2_open) / 1000.0));

    always @(posedge e2)
        if ($realtime - g2_open < period / 2 - 1.0)
            fail("g2 to e2 gap", $sformatf("e2 closed %0.3f us after g2 opened", ($realtime - g2_open) / 1000.0));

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

    // hold closed from P4 fall to P5 fall only
    always @(posedge hold)
        if ($realtime != edge_time || clk !== 1'b0 || h < 2 || slot_of(h) != 9)
            fail("hold window", "hold closed other than at P4 fall");

    always @(negedge hold)
        if (!by_reset() && ($realtime != edge_time || clk !== 1'b0 || h < 2 || slot_of(h) != 11))
            fail("hold window", "hold opened other than at P5 fall");

    // every flop and output reset while EN is low
    task automatic check_reset(input string when);
        logic [15:0] flops;
        flops = {dut.seq.sync1, dut.seq.run, dut.seq.warm, dut.seq.count, dut.seq.cycles,
                 dut.seq.rise_sample, dut.seq.rise_transfer, dut.seq.fall_az, dut.seq.fall_e2,
                 dut.seq.fall_g2, dut.seq.fall_hi, dut.seq.fall_hold};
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
        segment_name[segment] = name;
        segment_samples[segment] = 0;
        segment_low[segment] = 1.0e9;
        segment_high[segment] = -1.0e9;
    endtask

    task automatic watch;
        if (segment < 0 || ready !== 1'b1 || enable !== 1'b1)
            return;
        if (vref != vref) begin
            fail("VREF a number", "VREF is not a number while READY is asserted");
            return;
        end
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

    task automatic judge(input int first, input real final_vref, input string clock);
        string saved = case_name;
        real worst = 0.0;
        case_name = clock;
        if (!(final_vref > 0.3 && final_vref < 0.9))
            fail("final VREF", $sformatf("VREF settled at %0.5f V", final_vref));
        for (int s = first; s <= segment; s++) begin
            case_name = segment_name[s];
            if (segment_samples[s] == 0)
                continue;
            if (final_vref - segment_low[s] > worst)
                worst = final_vref - segment_low[s];
            if (segment_high[s] - final_vref > worst)
                worst = segment_high[s] - final_vref;
            if (final_vref - segment_low[s] > READY_TOLERANCE * final_vref)
                fail("READY honest", $sformatf("READY with VREF %0.5f V at %0.3f us, final %0.5f V",
                     segment_low[s], segment_low_time[s] / 1000.0, final_vref));
            else if (segment_high[s] - final_vref > READY_TOLERANCE * final_vref)
                fail("READY honest", $sformatf("READY with VREF %0.5f V at %0.3f us, final %0.5f V",
                     segment_high[s], segment_high_time[s] / 1000.0, final_vref));
        end
        $display("%s: VREF settles at %0.5f V, at most %0.3f mV from it while READY is asserted",
                 clock, final_vref, worst * 1000.0);
        case_name = saved;
    endtask

    // stimulus
    // k_low and k_high bound the cycle since the restart, c is the half-period in it.
    task automatic wait_position(input int k_low, input int k_high, input int c_target);
        bit found = 1'b0;
        while (!found) begin
            @(clk);
            found = h >= 2 && cycle_of(h) >= k_low && cycle_of(h) <= k_high && slot_of(h) == c_target;
        end
    endtask

    task automatic restart(input string name);
        case_name = name;
        cases++;
        start_segment(name);
        en = 1'b1;
    endtask

    // EN low for a number of periods, from an offset into a position of a cycle
    task automatic pulse(input string clock, input string where, input int k_low, input int k_high,
                         input int c_target, input real offset, input real periods);
        string name = $sformatf("%s, EN low %0.1f periods from %0.2f into %s", clock, periods, offset, where);
        wait_position(k_low, k_high, c_target);
        #(offset * period);
        case_name = name;
        en_fall_time = $realtime;
        en = 1'b0;
        #1 check_reset("1 ns after EN fell");
        #(periods * period - 2.0) check_reset("1 ns before EN rose");
        #1 restart(name);
    endtask

    // each phase's first rising edge, c
    int starts [6] = '{0, 2, 4, 6, 8, 10};
    string phases [6] = '{"P1", "P2", "P3 first period", "P3 second period", "P4", "P5"};
    real lengths [3] = '{0.3, 1.0, 3.0};
    real periods_ns [2] = '{12500.0, 8333.333};
    string clock_names [2] = '{"80 kHz", "120 kHz"};

    task automatic clock_block(input string clock, input int offsets);
        int first = segment;
        real final_vref;
        real offset;

        // final value, long after the restart
        wait_position(8, 8, 1);
        #(period / 4) final_vref = vref;

        // EN low in every phase once READY has held for a cycle
        for (int o = 0; o < offsets; o++)
            for (int p = 0; p < 6; p++)
                foreach (lengths[l]) begin
                    offset = o == 0 ? 0.65 : 0.15;
                    pulse(clock, phases[p], 3, 1000, starts[p], offset, lengths[l]);
                end

        // and before READY, in the warm-up, the first sample and the second update
        pulse(clock, "the warm-up", 0, 0, -2, 0.65, 1.0);
        pulse(clock, "P2 of the first cycle", 0, 0, 2, 0.65, 0.3);
        pulse(clock, "P4 of the second cycle", 1, 1, 8, 0.65, 3.0);

        wait_position(3, 3, 11);
        #(0.3 * period) judge(first, final_vref, clock);
    endtask

    // The whole run is about 22 ms of simulated time, so 100 ms means a hung wait.
    initial begin
        #100.0e6;
        $fatal(1, "simulation ran past 100 ms in case %s", case_name);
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
