// ginger-ramp reset test
`timescale 1ns/1ps

module tb_reset;

    localparam real CLOCK_NS      = 5.0;
    localparam int  RESET_CLOCKS  = 4;
    localparam int  ARM_LIMIT     = 170;

    // every input but the clock is unknown until reset ends
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic reset_tac = 1'bx;
    logic started = 1'bx;
    logic stopped = 1'bx;
    logic ovr = 1'bx;

    logic arm, clr, pd, boost, strobe, ready, overrange;

    tac_fsm fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac),
        .started(started), .stopped(stopped), .ovr(ovr),
        .arm(arm), .clr(clr), .pd(pd), .boost(boost),
        .strobe(strobe), .ready(ready), .overrange(overrange)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // reset_unknowns counts the outputs found x or z at one or more checked instants
    localparam int OUTPUTS = 7;
    logic [OUTPUTS-1:0] unknown_seen = '0;
    int checks = 0;

    // Check every output for x or z, naming those found
    task automatic check_outputs(input string when);
        logic [OUTPUTS-1:0] levels;
        string names [OUTPUTS];
        names = '{"arm", "clr", "pd", "boost", "strobe", "ready", "overrange"};
        levels = {arm, clr, pd, boost, strobe, ready, overrange};
        checks++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (levels[OUTPUTS-1-index] !== 1'b0 && levels[OUTPUTS-1-index] !== 1'b1) begin
                if (!unknown_seen[OUTPUTS-1-index])
                    $display("  FAIL %s is %b %s (at %.1f ns)", names[index], levels[OUTPUTS-1-index], when, $realtime);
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
    // rst_n rises (inputs still x), and every clock edge through a wake-up, a conversion, an abort and a power-down
    // with defined inputs after rst_n has risen.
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
