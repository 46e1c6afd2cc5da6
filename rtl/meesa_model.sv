// MEESA behavioural model.
// The real sequencer runs the phases, and the model samples VBE(8I) when az opens and
// drives O towards the array's charge balance from the start of the transfer, with C1's
// trim units and the level's feedback capacitor as the sequencer sets them. The op-amp
// is a slew-limited integrator with a slew-limited output lag, and O shares its charge
// with the far plates of C3 and C4, with the hold capacitor and with Cs as each switches
// onto it. The bias and VCM rise after BIAS_EN as the startup bench shows, and the held
// output droops between updates, or in quiet mode moves by a share of Cs's sample at each
// update, so a READY that rises too early or a transfer that is too short shows here as it
// does on transistors.

`timescale 1ns / 1ps

module meesa_model #(
    parameter real TEMP_C = 27.0,
    parameter real LOAD_CHARGE_FC = 0.0,
    parameter real NOISE_MV_RMS = 0.0,
    parameter integer NOISE_SEED = 1
) (
    input  real  vdd,
    input  logic clk,
    input  logic en,
    output real  vref,
    output logic ready
);

`include "meesa_model_params.svh"

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real STEP_NS = 20.0;

    logic por_n;
    logic az, az_b, e2, e2_b, hi, hi_b, g2, g2_b, g4, g4_b, o4, o4_b, hold, hold_b, samp, samp_b, share, share_b, clear, bias_en;
    logic [4:0] t, t_b;

    // settings, driven by name from a testbench: level 0, direct hold, code 16, supply good
    logic level = 1'b0;
    logic quiet = 1'b0;
    logic [4:0] trim = 5'd16;
    logic bor_n = 1'b1;

    meesa_seq seq (
        .clk(clk), .en(en), .por_n(por_n), .bor_n(bor_n), .level(level), .quiet(quiet),
        .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .az(az), .az_b(az_b), .e2(e2), .e2_b(e2_b), .hi(hi), .hi_b(hi_b),
        .g2(g2), .g2_b(g2_b), .g4(g4), .g4_b(g4_b), .o4(o4), .o4_b(o4_b),
        .t4(t[4]), .t4_b(t_b[4]), .t3(t[3]), .t3_b(t_b[3]), .t2(t[2]), .t2_b(t_b[2]),
        .t1(t[1]), .t1_b(t_b[1]), .t0(t[0]), .t0_b(t_b[0]),
        .hold(hold), .hold_b(hold_b), .samp(samp), .samp_b(samp_b), .share(share), .share_b(share_b), .clear(clear), .bias_en(bias_en), .ready(ready)
    );

    // temperature terms
    function automatic real poly(input real c0, input real c1, input real c2);
        real dt;
        dt = TEMP_C - T0_C;
        return c0 + c1 * dt + c2 * dt * dt;
    endfunction

    function automatic real thermal_voltage();
        return BOLTZMANN * (TEMP_C + KELVIN) / CHARGE;
    endfunction

    // pnp saturation current, Is(T) = Is0 (T/T0)^XTI exp(Eg/k (1/T0 - 1/T))
    function automatic real saturation_current();
        real kelvin, kelvin0;
        kelvin = TEMP_C + KELVIN;
        kelvin0 = T0_C + KELVIN;
        return $exp(LN_IS0 + XTI * $ln(kelvin / kelvin0)
                    + EG_V * CHARGE / BOLTZMANN * (1.0 / kelvin0 - 1.0 / kelvin));
    endfunction

    function automatic real unit_current();
        return 1e-6 * poly(UNIT_UA0, UNIT_UA1, UNIT_UA2);
    endfunction

    // VBE at 8I and its difference from VBE at I, with the line terms
    function automatic real vbe_high(input real supply, input real bias_fraction);
        real current;
        current = 8.0 * unit_current() * bias_fraction;
        return thermal_voltage() * $ln(current / saturation_current())
               + LINE_VBE * (supply - VDD_FIT);
    endfunction

    function automatic real delta_vbe(input real supply);
        return thermal_voltage() * $ln(8.0 * poly(RATIO_A0, RATIO_A1, RATIO_A2))
               + LINE_DVBE * (supply - VDD_FIT);
    endfunction

    // level and trim, as the sequencer's outputs set the array
    // G4 closed through the transfer holds C4's far plate on VSS, so C3 alone is the
    // feedback; it is read when g2 closes, half a period after G4 has moved.
    logic level_one;
    real feedback_ff;

    function automatic real trim_units();
        return (t[0] ? TRIM_GROUP0_UNITS : 0.0) + (t[1] ? TRIM_GROUP1_UNITS : 0.0)
               + (t[2] ? TRIM_GROUP2_UNITS : 0.0) + (t[3] ? TRIM_GROUP3_UNITS : 0.0)
               + (t[4] ? TRIM_GROUP4_UNITS : 0.0);
    endfunction

    function automatic real c1_ff();
        return C1_FIXED_FF + TRIM_UNIT_FF * trim_units();
    endfunction

    // sampled noise, one draw at each sampling instant
    integer noise_seed = NOISE_SEED;
    real sample_noise = 0.0;

    // O at the end of the transfer: charge balance on X from the sampling instant, where
    // X's reference moves with VCM from its sampled value, az's charge on X, which grows
    // with its gate swing, then the finite gain of the op-amp at the level's output
    function automatic real transfer_target(input real supply, input real vbe_sample, input real vbe_low,
                                            input real vcm_then, input real vcm_now);
        real ideal, gain, loading;
        ideal = (c1_ff() * (vbe_sample - vbe_low) + C2_FF * vbe_sample + CXO_FF * vcm_then
                 + CX_FF * (vcm_now - vcm_then)
                 - poly(QAZ_FC0, QAZ_FC1, QAZ_FC2) - QAZ_LINE_FC_PER_V * (supply - VDD_FIT))
                / (feedback_ff + CXO_FF);
        if (level_one)
            gain = $pow(10.0, poly(LEVEL1_A_DB0, LEVEL1_A_DB1, LEVEL1_A_DB2) / 20.0);
        else
            gain = $pow(10.0, poly(A0_DB0, A0_DB1, A0_DB2) / 20.0);
        loading = CX_FF / (feedback_ff * gain);
        return (ideal + loading * vcm_then) / (1.0 + loading) + sample_noise;
    endfunction

    // power-on reset on the supply
    real released_at_us;
    logic supply_up;

    // analog state: VCM, the op-amp's first stage (drive) and O, the held output
    real now_us;
    real bias_on_us;
    real vcm, vcm_sample;
    real vbe_sample;
    real o_target;
    real drive, o, held;
    real sample;

    // Power-on pulse on the sequencer's reset. Its flops reset on an edge of enable, and a
    // supply that is up from time zero gives none, so the pulse is forced onto that net.
    initial begin
        force seq.enable = 1'b1;
        #0.001 force seq.enable = 1'b0;
        #0.001 release seq.enable;
    end

    initial begin
        por_n = 1'b0;
        supply_up = 1'b0;
        released_at_us = 0.0;
        vref = 0.0;
        bias_on_us = -1.0;
        vcm = 0.0;
        vcm_sample = 0.0;
        vbe_sample = 0.0;
        o_target = 0.0;
        drive = 0.0;
        o = 0.0;
        held = 0.0;
        sample = 0.0;
        level_one = 1'b0;
        feedback_ff = C34_FF;
    end

    function automatic real bias_fraction();
        if (!bias_en || bias_on_us < 0.0 || now_us - bias_on_us <= BIAS_DELAY_US)
            return 1e-6;
        return 1.0 - (1.0 - 1e-6) * $exp(-(now_us - bias_on_us - BIAS_DELAY_US) / BIAS_TAU_US);
    endfunction

    function automatic real limit(input real value, input real bound);
        if (value > bound)
            return bound;
        if (value < -bound)
            return -bound;
        return value;
    endfunction

    function automatic real ceiling(input real value, input real supply);
        return value > supply ? supply : value;
    endfunction

    // fixed step: supply watch, VCM, op-amp, hold
    always begin
        real step_us, loop_tau_us, out_tau_us, slew_in, slew_out, fraction, vcm_rate;
        #(STEP_NS);
        now_us = $realtime / 1000.0;
        step_us = STEP_NS / 1000.0;

        // A supply already up at the first step counts as released long ago, as in a
        // transistor bench that starts from its operating point.
        if (!supply_up && vdd >= POR_RELEASE_V) begin
            supply_up = 1'b1;
            released_at_us = (now_us <= STEP_NS / 1000.0) ? -POR_DELAY_US : now_us;
        end else if (supply_up && vdd < POR_REASSERT_V) begin
            supply_up = 1'b0;
        end
        por_n = supply_up && (now_us - released_at_us >= POR_DELAY_US);

        // VCM's two units charge its capacitor at a rate that follows the bias current,
        // until the leg's own settling takes over. BIAS_EN low pulls VCM to VSS.
        fraction = bias_fraction();
        if (bias_en) begin
            vcm_rate = (poly(VCM_V0, VCM_V1, VCM_V2) - vcm) / VCM_TAU_US;
            if (vcm_rate > VCM_SLEW_V_PER_US * fraction)
                vcm_rate = VCM_SLEW_V_PER_US * fraction;
            vcm = vcm + vcm_rate * step_us;
        end else begin
            vcm = 0.0;
        end

        // The op-amp only works once its bias has started; until then O sits at VSS.
        if (fraction < 0.5) begin
            drive = 0.0;
            o = 0.0;
        end else begin
            loop_tau_us = az ? TAU_AZ_US : (hold ? HOLD_TAU_US : TAU_US);
            slew_in = hold ? HOLD_SLEW_IN_V_PER_US : SLEW_IN_V_PER_US;
            out_tau_us = hold ? HOLD_OUT_TAU_US : OUT_TAU_US;
            slew_out = hold ? HOLD_SLEW_OUT_V_PER_US : SLEW_OUT_V_PER_US;

            // At level 1 the transfer has its own fit, and with the hold closed only the
            // loop's time constant differs, because O's last approach sets the update.
            if (level_one && !az) begin
                if (hold) begin
                    loop_tau_us = LEVEL1_HOLD_TAU_US;
                end else begin
                    loop_tau_us = LEVEL1_TAU_US;
                    slew_in = LEVEL1_SLEW_IN_V_PER_US;
                    out_tau_us = LEVEL1_OUT_TAU_US;
                    slew_out = LEVEL1_SLEW_OUT_V_PER_US;
                end
            end
            if (az)
                o_target = vcm;
            else if (g2)
                o_target = transfer_target(vdd, vbe_sample, vbe_high(vdd, fraction) - delta_vbe(vdd),
                                           vcm_sample, vcm);

            // Neither stage rises above VDD, which an update taken on an unsettled VCM asks
            // for at ss. The dip below VSS when C3 and C4 switch onto O is kept, because the
            // transistors show it.
            if (az || g2)
                drive = ceiling(drive + limit((o_target - o) / loop_tau_us, slew_in) * step_us, vdd);
            o = ceiling(o + limit((drive - o) * (1.0 - $exp(-step_us / out_tau_us)), slew_out * step_us), vdd);
        end

        if (clear)
            held = held * $exp(-step_us / CLEAR_TAU_US);
        else if (hold)
            held = o;
        else if (level_one)
            held = held - poly(LEVEL1_DROOP_MV_PER_MS0, LEVEL1_DROOP_MV_PER_MS1, LEVEL1_DROOP_MV_PER_MS2) * 1e-6 * step_us;
        else
            held = held - poly(DROOP_MV_PER_MS0, DROOP_MV_PER_MS1, DROOP_MV_PER_MS2) * 1e-6 * step_us;
        if (held < 0.0)
            held = 0.0;
        if (samp)
            sample = o;
        vref = held;
    end

    always @(posedge bias_en) bias_on_us = $realtime / 1000.0;
    always @(negedge bias_en) bias_on_us = -1.0;

    // sampling instant, where the load also takes its charge
    always @(negedge az) begin
        now_us = $realtime / 1000.0;
        vbe_sample = vbe_high(vdd, bias_fraction());
        vcm_sample = vcm;
        if (NOISE_MV_RMS > 0.0)
            sample_noise = NOISE_MV_RMS * 1e-3 * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        held = held - LOAD_CHARGE_FC / CH_FF;
    end

    // transfer: E at VBE(I), C2's plate to VSS, and the level's far plates onto O from
    // VSS, which first pulls O down
    always @(posedge g2) begin
        now_us = $realtime / 1000.0;
        level_one = g4;
        feedback_ff = g4 ? C3_FF : C34_FF;
        o_target = transfer_target(vdd, vbe_sample, vbe_high(vdd, bias_fraction()) - delta_vbe(vdd),
                                   vcm_sample, vcm);
        o = o * (level_one ? LEVEL1_TRANSFER_SHARE : TRANSFER_SHARE);
    end

    // hold closes: O shares its charge with the hold capacitor and the load
    always @(posedge hold) begin
        o = (CO_FF * o + CH_FF * held) / (CO_FF + CH_FF);
        held = o;
    end

    // hold opens: the switch's charge, which depends on O's level, lands on VREF
    always @(negedge hold)
        held = o + ((level_one ? poly(LEVEL1_HOLD_STEP_MV0, LEVEL1_HOLD_STEP_MV1, LEVEL1_HOLD_STEP_MV2)
                               : poly(HOLD_STEP_MV0, HOLD_STEP_MV1, HOLD_STEP_MV2))
                    + HOLD_STEP_LINE_MV_PER_V * (vdd - VDD_FIT)) / 1000.0;

    // quiet mode: Cs takes O through P4, and each share moves VREF by a of the difference
    function automatic real average_a();
        return level_one ? LEVEL1_AVERAGE_A : AVERAGE_A;
    endfunction

    always @(posedge samp) begin
        real cs_ff;
        cs_ff = CH_FF * average_a() / (1.0 - average_a());
        o = (CO_FF * o + cs_ff * sample) / (CO_FF + cs_ff);
        sample = o;
    end

    always @(negedge samp)
        sample = o + (level_one ? LEVEL1_SAMPLE_STEP_MV : SAMPLE_STEP_MV) / 1000.0;

    always @(posedge share) begin
        held = held + average_a() * (sample - held);
        sample = held;
    end

    always @(negedge share)
        held = held + (level_one ? LEVEL1_SHARE_STEP_MV : SHARE_STEP_MV) / 1000.0;

endmodule
