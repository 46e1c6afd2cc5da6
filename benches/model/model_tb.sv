// Model run from EN, printing the held output after every update
`timescale 1ns / 1ps

module model_tb;
    parameter real TEMP_C = 27.0;
    parameter real VDD_V = 1.8;
    parameter real PERIOD_NS = 10000.0;
    parameter real EN_NS = 3000.0;
    parameter integer UPDATES = 4;
    parameter integer LEVEL = 0;
    parameter integer TRIM = 16;
    parameter integer QUIET = 0;
    parameter real LOAD_CHARGE_FC = 0.0;
    parameter real NOISE_MV_RMS = 0.0;
    parameter integer NOISE_SEED = 1;

    real vdd = VDD_V;
    logic clk = 1'b0;
    logic en = 1'b0;
    real vref;
    logic ready;
    integer update = 0;

    meesa_model #(.TEMP_C(TEMP_C), .LOAD_CHARGE_FC(LOAD_CHARGE_FC), .NOISE_MV_RMS(NOISE_MV_RMS),
                  .NOISE_SEED(NOISE_SEED))
        dut (.vdd(vdd), .clk(clk), .en(en), .vref(vref), .ready(ready));

    // settings, after the model's own defaults at time zero
    initial begin
        #1;
        dut.level = LEVEL[0];
        dut.trim = TRIM[4:0];
        dut.quiet = QUIET[0];
    end

    // clock from its first rising edge at half a period, as in the whole-circuit fixture
    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial #(EN_NS) en = 1'b1;

    // VREF read 4 us after the hold opens, or after the share opens in an averaging cycle,
    // as the transistor benches read it. The controls start unknown, so their edges at time
    // zero are skipped.
    always @(negedge dut.seq.hold or negedge dut.seq.share) if ($realtime > EN_NS) begin
        #(4000.0);
        update = update + 1;
        $display("update_%0d = %.7f", update, vref);
        $display("update_%0d_us = %.3f", update, $realtime / 1000.0);
        if (update == UPDATES)
            $finish;
    end

    always @(posedge ready)
        $display("ready_us = %.3f", $realtime / 1000.0);

    initial begin
        #(PERIOD_NS * (LEVEL ? 8.0 : 6.0) * (UPDATES + 4));
        $display("timeout = 1");
        $finish;
    end
endmodule
