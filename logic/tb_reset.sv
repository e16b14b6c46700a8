// ginger-ramp reset test
`timescale 1ns/1ps

module tb_reset;

    localparam real CLOCK_NS      = 5.0;
    localparam int  RESET_CLOCKS  = 4;
    localparam int  ARM_LIMIT     = 170;
    localparam int  CAL_LIMIT     = 200;

    // every input but the clock is unknown until reset ends
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic reset_tac = 1'bx;
    logic started = 1'bx;
    logic stopped = 1'bx;
    logic ovr = 1'bx;
    logic dith_en = 1'bx;
    logic cal = 1'bx;

    logic arm, clr, pd, boost, strobe, ready, overrange, shift_off;
    logic [7:0] dither;
    logic [6:0] dac_therm;
    logic [4:0] dac_bin;

    tac_fsm fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac), .dith_en(dith_en), .cal(cal),
        .started(started), .stopped(stopped), .ovr(ovr),
        .arm(arm), .clr(clr), .pd(pd), .boost(boost),
        .strobe(strobe), .ready(ready), .overrange(overrange),
        .dither(dither), .dac_therm(dac_therm), .dac_bin(dac_bin), .shift_off(shift_off)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // reset_unknowns counts the outputs found x or z at one or more checked instants
    localparam int OUTPUTS = 11;
    logic [OUTPUTS-1:0] unknown_seen = '0;
    int checks = 0;

    // Check every output for x or z in any bit, naming those found
    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] unknown;
        string names [OUTPUTS];
        string levels [OUTPUTS];
        names = '{"arm", "clr", "pd", "boost", "strobe", "ready", "overrange", "shift_off", "dither", "dac_therm",
                  "dac_bin"};
        unknown = {$isunknown(arm), $isunknown(clr), $isunknown(pd), $isunknown(boost), $isunknown(strobe),
                   $isunknown(ready), $isunknown(overrange), $isunknown(shift_off), $isunknown(dither),
                   $isunknown(dac_therm), $isunknown(dac_bin)};
        levels = '{$sformatf("%b", arm), $sformatf("%b", clr), $sformatf("%b", pd), $sformatf("%b", boost),
                   $sformatf("%b", strobe), $sformatf("%b", ready), $sformatf("%b", overrange),
                   $sformatf("%b", shift_off), $sformatf("%b", dither), $sformatf("%b", dac_therm),
                   $sformatf("%b", dac_bin)};
        checks++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (unknown[OUTPUTS-1-index]) begin
                if (!unknown_seen[OUTPUTS-1-index])
                    $display("  FAIL %s is %s %s (at %.1f ns)", names[index], levels[index], when, $realtime);
                unknown_seen[OUTPUTS-1-index] = 1'b1;
            end
        end
    endtask

    // check at both clock edges while the flag is set, each after the registers have settled
    logic watching = 1'b0;
    string phase = "";

    always @(posedge clk) if (watching) begin
        #(0.1);
        check_outputs(phase);
    end

    always @(negedge clk) if (watching) check_outputs(phase);

    // Checked instants: every clock edge while rst_n is low and the inputs are x, the end of reset just before
    // rst_n rises (inputs still x), and every clock edge through a wake-up, a conversion, an abort, a calibration
    // and a power-down with defined inputs after rst_n has risen.
    initial begin
        $display("reset test: tac_fsm with every input unknown until reset ends");

        // assert reset before the first clock edge
        // The state machine's default branch would otherwise load OFF from unknown inputs, and a register
        // that lacks a reset would then read known in reset.
        #(1.0);
        rst_n = 1'b0;
        phase = "in reset with unknown inputs";
        watching = 1'b1;
        repeat (RESET_CLOCKS) @(negedge clk);
        #(1.0);
        check_outputs("at the end of reset with unknown inputs");

        // release reset and define the inputs together, between clock edges
        rst_n = 1'b1;
        en = 1'b1;
        reset_tac = 1'b0;
        started = 1'b0;
        stopped = 1'b0;
        ovr = 1'b0;
        dith_en = 1'b1;
        cal = 1'b0;
        phase = "after reset, waking";
        $display("reset released at %.1f ns", $realtime);

        // wake to IDLE
        for (int waited = 0; waited < ARM_LIMIT && arm !== 1'b1; waited++) @(negedge clk);
        if (arm !== 1'b1) $display("  FAIL arm did not rise within %0d clocks", ARM_LIMIT);

        // convert, with flags as the capture latches would raise them
        phase = "after reset, converting";
        started = 1'b1;
        repeat (2) @(negedge clk);
        stopped = 1'b1;
        for (int waited = 0; waited < 12 && strobe !== 1'b1; waited++) @(negedge clk);
        reset_tac = 1'b1;
        @(negedge clk);
        reset_tac = 1'b0;
        started = 1'b0;
        stopped = 1'b0;
        for (int waited = 0; waited < 14 && arm !== 1'b1; waited++) @(negedge clk);

        // abort by over-range
        phase = "after reset, aborting";
        started = 1'b1;
        repeat (4) @(negedge clk);
        ovr = 1'b1;
        stopped = 1'b1;
        repeat (4) @(negedge clk);
        started = 1'b0;
        stopped = 1'b0;
        ovr = 1'b0;
        for (int waited = 0; waited < 14 && arm !== 1'b1; waited++) @(negedge clk);

        // calibrate two codes, then leave calibration
        phase = "after reset, calibrating";
        cal = 1'b1;
        for (int code = 0; code < 2; code++) begin
            for (int waited = 0; waited < CAL_LIMIT && strobe !== 1'b1; waited++) @(negedge clk);
            if (strobe !== 1'b1) $display("  FAIL no calibration strobe within %0d clocks", CAL_LIMIT);
            reset_tac = 1'b1;
            @(negedge clk);
            reset_tac = 1'b0;
        end
        cal = 1'b0;
        for (int waited = 0; waited < CAL_LIMIT && arm !== 1'b1; waited++) @(negedge clk);
        if (arm !== 1'b1) $display("  FAIL arm did not rise within %0d clocks of leaving calibration", CAL_LIMIT);

        // power down
        phase = "after reset, powered down";
        en = 1'b0;
        repeat (4) @(negedge clk);
        watching = 1'b0;

        $display("checked %0d instants", checks);
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
