// ginger-ramp logic testbench
`timescale 1ns/1ps

// Wait at falling clock edges until the condition holds, for at most the given number of clocks
`define WAIT_FOR(condition, clocks) \
    for (int waited = 0; waited < (clocks) && !(condition); waited++) @(negedge clk);

module tb_tac;

    // timing, in clocks of the state machine
    localparam real CLOCK_NS        = 5.0;
    localparam int  WAKE_CLOCKS     = 160;
    localparam int  BOOST_CLOCKS    = 80;
    localparam int  SYNC_CLOCKS     = 2;
    localparam int  STROBE_CLOCKS   = 4;
    localparam int  RESET_CLOCKS    = 10;
    localparam int  ABORT_RESET_CLOCKS = 30;
    localparam int  TIMEOUT_CLOCKS  = 12;
    localparam real STROBE_AFTER_STOP_MIN_NS = 25.0;

    // bench settings
    // Edges are placed 1.3 ns after a rising clock edge, so that no latch flag (0.5 ns later) meets a clock edge.
    localparam real EDGE_PHASE_NS   = 1.3;
    localparam real EDGE_WIDTH_NS   = 2.0;
    localparam real TOLERANCE_MV    = 1.0;
    localparam int  CLOCK_LIMIT     = 20000;

    // supplies and analog inputs
    real vdda = 3.3, vssa = 0.0, vddd = 1.2, vssd = 0.0, iref = 20.0e-6, vcm = 0.6;
    real start_p = 1.1, start_n = 1.3, stop_p = 1.1, stop_n = 1.3;
    real dead_start_p = 1.1, dead_start_n = 1.3;
    real idle_p = 1.1, idle_n = 1.3;

    // logic inputs
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic reset_tac = 1'b0;

    // main pair: state machine and model, the model with its default parameters
    real  outp, outn;
    logic arm, clr, pd, boost, strobe, ready, overrange;
    logic started, stopped, ovr;

    tac_fsm fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac),
        .started(started), .stopped(stopped), .ovr(ovr),
        .arm(arm), .clr(clr), .pd(pd), .boost(boost),
        .strobe(strobe), .ready(ready), .overrange(overrange)
    );

    tac_model model (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .start_p(start_p), .start_n(start_n), .stop_p(stop_p), .stop_n(stop_n),
        .iref(iref), .vcm(vcm), .outp(outp), .outn(outn),
        .arm(arm), .clr(clr), .pd_lv(pd), .boost_lv(boost),
        .started(started), .stopped(stopped), .ovr_lv(ovr)
    );

    // dead-comparator pair: a threshold out of reach, and start edges of its own
    real  dead_outp, dead_outn;
    logic dead_arm, dead_clr, dead_pd, dead_boost, dead_strobe, dead_ready, dead_overrange;
    logic dead_started, dead_stopped, dead_ovr;

    tac_fsm dead_fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac),
        .started(dead_started), .stopped(dead_stopped), .ovr(dead_ovr),
        .arm(dead_arm), .clr(dead_clr), .pd(dead_pd), .boost(dead_boost),
        .strobe(dead_strobe), .ready(dead_ready), .overrange(dead_overrange)
    );

    tac_model #(.trip_threshold_mv(1.0e9)) dead_model (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .start_p(dead_start_p), .start_n(dead_start_n), .stop_p(idle_p), .stop_n(idle_n),
        .iref(iref), .vcm(vcm), .outp(dead_outp), .outn(dead_outn),
        .arm(dead_arm), .clr(dead_clr), .pd_lv(dead_pd), .boost_lv(dead_boost),
        .started(dead_started), .stopped(dead_stopped), .ovr_lv(dead_ovr)
    );

    // clock and its count of rising edges
    int cycle = 0;

    always #(CLOCK_NS / 2.0) clk = !clk;

    always @(posedge clk) cycle = cycle + 1;

    // edges of the main pair, each as the count of rising clock edges so far
    int  arm_rise_edge, arm_fall_edge, clr_rise_edge, clr_fall_edge, ready_rise_edge, ready_fall_edge;
    int  strobe_rise_edge, strobe_fall_edge, overrange_rise_edge, overrange_fall_edge;
    int  started_edge, stopped_edge, ovr_edge;
    int  strobe_rises, overrange_rises, clr_rises, ovr_rises;
    real strobe_rise_time, stopped_time, ovr_time;
    real start_time, stop_time, arm_rise_time;

    always @(posedge arm)       begin arm_rise_edge = cycle; arm_rise_time = $realtime; end
    always @(negedge arm)       arm_fall_edge = cycle;
    always @(posedge clr)       begin clr_rise_edge = cycle; clr_rises++; end
    always @(negedge clr)       clr_fall_edge = cycle;
    always @(posedge ready)     ready_rise_edge = cycle;
    always @(negedge ready)     ready_fall_edge = cycle;
    always @(posedge strobe)    begin strobe_rise_edge = cycle; strobe_rise_time = $realtime; strobe_rises++; end
    always @(negedge strobe)    strobe_fall_edge = cycle;
    always @(posedge overrange) begin overrange_rise_edge = cycle; overrange_rises++; end
    always @(negedge overrange) overrange_fall_edge = cycle;
    always @(posedge started)   started_edge = cycle;
    always @(posedge stopped)   begin stopped_edge = cycle; stopped_time = $realtime; end
    always @(posedge ovr)       begin ovr_edge = cycle; ovr_time = $realtime; ovr_rises++; end

    // edges of the dead-comparator pair
    int dead_arm_rise_edge, dead_arm_fall_edge, dead_clr_rise_edge, dead_clr_fall_edge;
    int dead_overrange_rise_edge, dead_overrange_fall_edge;
    int dead_strobe_rises, dead_overrange_rises, dead_ovr_rises;

    always @(posedge dead_arm)       dead_arm_rise_edge = cycle;
    always @(negedge dead_arm)       dead_arm_fall_edge = cycle;
    always @(posedge dead_clr)       dead_clr_rise_edge = cycle;
    always @(negedge dead_clr)       dead_clr_fall_edge = cycle;
    always @(posedge dead_overrange) begin dead_overrange_rise_edge = cycle; dead_overrange_rises++; end
    always @(negedge dead_overrange) dead_overrange_fall_edge = cycle;
    always @(posedge dead_strobe)    dead_strobe_rises++;
    always @(posedge dead_ovr)       dead_ovr_rises++;

    // arm of each pair as it was before the latest rising clock edge
    logic arm_before = 1'b0;
    logic dead_arm_before = 1'b0;

    always @(posedge clk) begin
        arm_before <= arm;
        dead_arm_before <= dead_arm;
    end

    // ready must be high exactly when arm is and was at the clock before
    int    ready_wrong = 0;
    string ready_first_wrong = "";

    always @(negedge clk) begin
        if (ready !== (arm && arm_before) || dead_ready !== (dead_arm && dead_arm_before)) begin
            if (ready_wrong == 0)
                ready_first_wrong = $sformatf("at %.1f ns, arm %b, ready %b, dead_arm %b, dead_ready %b",
                                              $realtime, arm, ready, dead_arm, dead_ready);
            ready_wrong++;
        end
    end

    // failures counts failing checks over all cases
    int    failures = 0;
    int    case_failures = 0;
    string case_name = "";

    // stop a run that hangs, by its count of clocks
    always @(posedge clk) begin
        if (cycle > CLOCK_LIMIT) begin
            failures++;
            $display("  FAIL %s: bench exceeded %0d clocks", case_name, CLOCK_LIMIT);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // case bookkeeping
    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        ready_wrong = 0;
    endtask

    task automatic end_case();
        check(ready_wrong == 0, $sformatf("ready rises one clock after arm and falls with it, %0d clocks wrong, first %s",
                                          ready_wrong, ready_first_wrong));
        if (case_failures == 0) $display("case %s: pass", case_name);
        else $display("case %s: FAIL (%0d checks)", case_name, case_failures);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("  FAIL %s: %s (at %.1f ns)", case_name, what, $realtime);
        end
    endtask

    // clear the edge counters at the start of a conversion
    task automatic mark();
        strobe_rises = 0;
        overrange_rises = 0;
        clr_rises = 0;
        ovr_rises = 0;
        arm_rise_edge = -1;
        arm_fall_edge = -1;
        ready_rise_edge = -1;
        ready_fall_edge = -1;
        clr_rise_edge = -1;
        clr_fall_edge = -1;
        strobe_fall_edge = -1;
        overrange_fall_edge = -1;
        started_edge = -1;
        stopped_edge = -1;
        ovr_edge = -1;
        strobe_rise_edge = -1;
        overrange_rise_edge = -1;
    endtask

    // model quantities
    function automatic real diff_mv();
        return 1000.0 * (outp - outn);
    endfunction

    function automatic real common_mode_mv();
        return 1000.0 * (0.5 * (outp + outn) - vcm);
    endfunction

    function automatic real expected_mv(input real interval_ns);
        return model.pedestal_mv + model.gain_mv_per_ns * interval_ns;
    endfunction

    function automatic real trip_flag_ns();
        return model.trip_threshold_mv / model.ramp_mv_per_ns + model.trip_delay_ns + model.flag_delay_ns;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // list the outputs that differ from the expected levels, ready being arm from its second clock on
    function automatic string mismatch(input logic want_arm, input logic want_clr, input logic want_pd,
                                       input logic want_boost, input logic want_strobe,
                                       input logic want_overrange);
        string text;
        text = "";
        if (arm !== want_arm)             text = {text, $sformatf(" arm %b", arm)};
        if (ready !== (want_arm && arm_before))
                                          text = {text, $sformatf(" ready %b", ready)};
        if (clr !== want_clr)             text = {text, $sformatf(" clr %b", clr)};
        if (pd !== want_pd)               text = {text, $sformatf(" pd %b", pd)};
        if (boost !== want_boost)         text = {text, $sformatf(" boost %b", boost)};
        if (strobe !== want_strobe)       text = {text, $sformatf(" strobe %b", strobe)};
        if (overrange !== want_overrange) text = {text, $sformatf(" overrange %b", overrange)};
        return text;
    endfunction

    // analog edges, each a swap of the idle levels for a short time
    task automatic pulse_start();
        start_time = $realtime;
        start_p = 1.3;
        start_n = 1.1;
        fork
            begin
                #(EDGE_WIDTH_NS);
                start_p = 1.1;
                start_n = 1.3;
            end
        join_none
    endtask

    task automatic pulse_stop();
        stop_time = $realtime;
        stop_p = 1.3;
        stop_n = 1.1;
        fork
            begin
                #(EDGE_WIDTH_NS);
                stop_p = 1.1;
                stop_n = 1.3;
            end
        join_none
    endtask

    task automatic pulse_dead_start();
        dead_start_p = 1.3;
        dead_start_n = 1.1;
        fork
            begin
                #(EDGE_WIDTH_NS);
                dead_start_p = 1.1;
                dead_start_n = 1.3;
            end
        join_none
    endtask

    // place the next edge at the bench's phase after a rising clock edge
    task automatic to_edge_phase();
        @(posedge clk);
        #(EDGE_PHASE_NS);
    endtask

    // start, then stop after the interval
    task automatic convert(input real interval_ns);
        mark();
        to_edge_phase();
        pulse_start();
        if (interval_ns > 0.0) #(interval_ns);
        pulse_stop();
    endtask

    // assert reset_tac for the one rising clock edge that follows
    task automatic pulse_reset_tac();
        @(negedge clk);
        reset_tac = 1'b1;
        @(negedge clk);
        reset_tac = 1'b0;
    endtask

    // recover a block left unarmed by an earlier failure, so that later cases still run
    task automatic expect_armed();
        check(arm === 1'b1 && dead_arm === 1'b1, "armed at the start of the case");
        if (arm !== 1'b1 || dead_arm !== 1'b1) begin
            @(negedge clk);
            rst_n = 1'b1;
            en = 1'b0;
            repeat (2) @(negedge clk);
            en = 1'b1;
            `WAIT_FOR(arm === 1'b1 && dead_arm === 1'b1, WAKE_CLOCKS + 4)
        end
    endtask

    // Check every clock of a wake-up, from the first rising edge with en high until arm
    task automatic expect_wake();
        int    step, bad;
        string text, first_bad;
        `WAIT_FOR(pd === 1'b0, 2)
        check(pd === 1'b0, "pd falls on the first clock with en high");
        bad = 0;
        first_bad = "";
        for (step = 0; step <= WAKE_CLOCKS + 4; step++) begin
            text = mismatch(step > WAKE_CLOCKS, step < WAKE_CLOCKS, 1'b0, step < BOOST_CLOCKS, 1'b0, 1'b0);
            if (text != "") begin
                bad++;
                if (first_bad == "") first_bad = $sformatf("clock %0d of WAKE:%s", step, text);
            end
            if (step < WAKE_CLOCKS + 4) @(negedge clk);
        end
        check(bad == 0, $sformatf("wake-up sequence (boost %0d clocks, clr %0d, arm one later), %0d clocks wrong, first %s",
                                  BOOST_CLOCKS, WAKE_CLOCKS, bad, first_bad));
        check(boost === 1'b0 && clr === 1'b0 && arm === 1'b1, "armed after the wake-up");
    endtask

    // Check that the block stays OFF with the model cleared for a number of clocks
    task automatic expect_off(input int clocks);
        int    step, bad;
        string text, first_bad;
        bad = 0;
        first_bad = "";
        for (step = 0; step < clocks; step++) begin
            text = mismatch(1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
            if (started !== 1'b0 || stopped !== 1'b0 || ovr !== 1'b0) text = {text, " model flags"};
            if (outp != 0.0 || outn != 0.0) text = {text, " outp or outn powered"};
            if (text != "") begin
                bad++;
                if (first_bad == "") first_bad = $sformatf("clock %0d:%s", step, text);
            end
            @(negedge clk);
        end
        check(bad == 0, $sformatf("OFF held for %0d clocks, %0d wrong, first %s", clocks, bad, first_bad));
    endtask

    // drop en at a falling clock edge and check OFF from the next rising edge on
    task automatic drop_en(input int clocks);
        @(negedge clk);
        en = 1'b0;
        @(negedge clk);
        expect_off(clocks);
    endtask

    task automatic raise_en();
        @(negedge clk);
        en = 1'b1;
        expect_wake();
    endtask

    // Check a conversion from its start to strobe, and the held result
    // The stopped flag takes two clocks through the synchroniser and one into HOLD, and strobe follows 4 clocks later.
    // A start flag in the same clock as the stop flag delays HOLD by one clock, because CONVERSION comes first.
    task automatic expect_conversion(input real interval_ns);
        int  strobe_edge;
        real result_mv;
        `WAIT_FOR(strobe === 1'b1, SYNC_CLOCKS + STROBE_CLOCKS + 6)
        check(strobe === 1'b1, "strobe rises after the stop");
        check(started_edge >= 0 && stopped_edge >= 0, "model raises started and stopped");
        check(arm_fall_edge == started_edge + SYNC_CLOCKS + 1,
              $sformatf("arm falls on entering CONVERSION, %0d clocks after started (took %0d)",
                        SYNC_CLOCKS + 1, arm_fall_edge - started_edge));
        check(ready_fall_edge == arm_fall_edge, "ready falls with arm");
        strobe_edge = stopped_edge + SYNC_CLOCKS + 1 + STROBE_CLOCKS + (started_edge == stopped_edge);
        check(strobe_rise_edge == strobe_edge,
              $sformatf("strobe %0d clocks after stopped (took %0d)",
                        strobe_edge - stopped_edge, strobe_rise_edge - stopped_edge));
        check(strobe_rise_time - stop_time >= STROBE_AFTER_STOP_MIN_NS,
              $sformatf("strobe at least %.0f ns after the stop edge (took %.1f ns)",
                        STROBE_AFTER_STOP_MIN_NS, strobe_rise_time - stop_time));
        check(clr_rises == 0 && overrange_rises == 0, "no clr and no overrange during the conversion");
        check(strobe_rises == 1, $sformatf("one strobe (saw %0d)", strobe_rises));
        result_mv = diff_mv();
        check(magnitude(result_mv - expected_mv(interval_ns)) <= TOLERANCE_MV,
              $sformatf("held result %.2f mV for %.2f ns, expected %.2f mV", result_mv, interval_ns,
                        expected_mv(interval_ns)));
        check(magnitude(common_mode_mv()) <= TOLERANCE_MV,
              $sformatf("output common mode off vcm by %.2f mV", common_mode_mv()));
    endtask

    // Check that strobe and the result hold for a number of clocks
    task automatic expect_hold(input int clocks, input real held_mv);
        int step, bad;
        bad = 0;
        for (step = 0; step < clocks; step++) begin
            @(negedge clk);
            if (mismatch(1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0) != "" || started !== 1'b1
                    || magnitude(diff_mv() - held_mv) > 0.01)
                bad++;
        end
        check(bad == 0, $sformatf("strobe and result held for %0d clocks, %0d clocks wrong", clocks, bad));
    endtask

    // Release a held result with reset_tac, then check RESET and the return to IDLE
    task automatic release_result();
        int request_edge;
        @(negedge clk);
        reset_tac = 1'b1;
        request_edge = cycle + 1;
        @(negedge clk);
        reset_tac = 1'b0;
        check(strobe === 1'b0 && clr === 1'b1 && arm === 1'b0,
              "strobe falls and clr rises on the clock that samples reset_tac");
        `WAIT_FOR(arm === 1'b1, RESET_CLOCKS + 3)
        check(clr_rise_edge == request_edge && strobe_fall_edge == request_edge,
              "clr and strobe switch on the reset_tac clock");
        check(clr_fall_edge - clr_rise_edge == RESET_CLOCKS,
              $sformatf("clr held %0d clocks in RESET (took %0d)", RESET_CLOCKS, clr_fall_edge - clr_rise_edge));
        check(arm_rise_edge == clr_fall_edge + 1, "arm one clock after clr falls");
        check(magnitude(diff_mv() - model.pedestal_mv) <= TOLERANCE_MV,
              $sformatf("output back at the pedestal when armed (%.2f mV)", diff_mv()));
        expect_ready();
    endtask

    // Check that ready rises one clock after arm
    task automatic expect_ready();
        `WAIT_FOR(ready === 1'b1, 2)
        check(ready === 1'b1 && ready_rise_edge == arm_rise_edge + 1,
              $sformatf("ready one clock after arm (took %0d)", ready_rise_edge - arm_rise_edge));
    endtask

    // Check an abort: one-clock overrange with clr, no strobe, then RESET and IDLE
    task automatic expect_abort(input int abort_edge);
        `WAIT_FOR(overrange === 1'b1, TIMEOUT_CLOCKS + SYNC_CLOCKS + 4)
        check(overrange === 1'b1, "overrange rises");
        check(overrange_rise_edge == abort_edge,
              $sformatf("overrange on the expected clock (off by %0d)", overrange_rise_edge - abort_edge));
        check(clr_rise_edge == overrange_rise_edge, "clr rises with overrange");
        `WAIT_FOR(arm === 1'b1, ABORT_RESET_CLOCKS + 4)
        check(overrange_fall_edge == overrange_rise_edge + 1, "overrange lasts one clock");
        check(clr_fall_edge - clr_rise_edge == ABORT_RESET_CLOCKS,
              $sformatf("clr held %0d clocks in RESET after an abort (took %0d)", ABORT_RESET_CLOCKS,
                        clr_fall_edge - clr_rise_edge));
        check(arm_rise_edge == clr_fall_edge + 1, "arm one clock after clr falls");
        check(strobe_rises == 0 && overrange_rises == 1, "no strobe, one overrange");
        expect_ready();
    endtask

    // Check the comparator path of an unstopped start
    task automatic expect_comparator_abort();
        `WAIT_FOR(ovr === 1'b1, 8)
        check(ovr === 1'b1, "model comparator trips");
        check(magnitude(ovr_time - start_time - trip_flag_ns()) < 0.01,
              $sformatf("comparator flag %.2f ns after start, expected %.2f ns", ovr_time - start_time, trip_flag_ns()));
        expect_abort(ovr_edge + SYNC_CLOCKS + 1);
    endtask

    // cases

    task automatic case_wake_up();
        begin_case("wake_up");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expect_off(10);
        raise_en();
        end_case();
    endtask

    task automatic case_normal_conversion();
        begin_case("normal_conversion");
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);
        expect_hold(20, diff_mv());
        release_result();
        end_case();
    endtask

    task automatic case_stray_stop_in_idle();
        int step, bad;
        begin_case("stray_stop_in_idle");
        expect_armed();
        mark();
        to_edge_phase();
        pulse_stop();
        bad = 0;
        for (step = 0; step < 20; step++) begin
            @(negedge clk);
            if (mismatch(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0) != "" || stopped !== 1'b0) bad++;
        end
        check(bad == 0, $sformatf("IDLE and armed after a stray stop, %0d clocks wrong", bad));
        convert(5.0);
        expect_conversion(5.0);
        release_result();
        end_case();
    endtask

    task automatic case_second_start_in_conversion();
        real first_start_time;
        begin_case("second_start_in_conversion");
        expect_armed();

        // a start, a second while still armed, a third once in CONVERSION, then the stop
        mark();
        to_edge_phase();
        pulse_start();
        first_start_time = start_time;
        #(4.0);
        pulse_start();
        `WAIT_FOR(arm === 1'b0, SYNC_CLOCKS + 3)
        check(arm === 1'b0, "CONVERSION entered");
        pulse_start();
        #(1.5);
        pulse_stop();
        expect_conversion(stop_time - first_start_time);
        release_result();
        end_case();
    endtask

    task automatic case_second_start_in_hold();
        real held_mv;
        begin_case("second_start_in_hold");
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);
        held_mv = diff_mv();

        // second start, then a second stop
        to_edge_phase();
        pulse_start();
        expect_hold(4, held_mv);
        to_edge_phase();
        pulse_stop();
        expect_hold(16, held_mv);
        check(strobe_rises == 1 && overrange_rises == 0 && ovr_rises == 0, "no second strobe and no overrange");
        release_result();
        end_case();
    endtask

    task automatic case_overrange_abort();
        begin_case("overrange_abort");
        expect_armed();
        mark();
        to_edge_phase();
        pulse_start();
        expect_comparator_abort();
        end_case();
    endtask

    task automatic case_dead_comparator_timeout();
        int abort_edge;
        begin_case("dead_comparator_timeout");
        expect_armed();
        dead_strobe_rises = 0;
        dead_overrange_rises = 0;
        dead_ovr_rises = 0;
        to_edge_phase();
        pulse_dead_start();
        `WAIT_FOR(dead_arm === 1'b0, SYNC_CLOCKS + 3)
        check(dead_arm === 1'b0, "CONVERSION entered");
        abort_edge = dead_arm_fall_edge + TIMEOUT_CLOCKS;
        `WAIT_FOR(dead_overrange === 1'b1, TIMEOUT_CLOCKS + 2)
        check(dead_overrange_rise_edge == abort_edge,
              $sformatf("overrange %0d clocks after entering CONVERSION (took %0d)",
                        TIMEOUT_CLOCKS, dead_overrange_rise_edge - dead_arm_fall_edge));
        check(dead_clr_rise_edge == dead_overrange_rise_edge, "clr rises with overrange");
        `WAIT_FOR(dead_arm === 1'b1, ABORT_RESET_CLOCKS + 4)
        check(dead_overrange_fall_edge == dead_overrange_rise_edge + 1, "overrange lasts one clock");
        check(dead_clr_fall_edge - dead_clr_rise_edge == ABORT_RESET_CLOCKS, "clr held for RESET after an abort");
        check(dead_arm_rise_edge == dead_clr_fall_edge + 1, "arm one clock after clr falls");
        check(dead_strobe_rises == 0 && dead_overrange_rises == 1 && dead_ovr_rises == 0,
              "no strobe, no comparator trip, one overrange");
        end_case();
    endtask

    task automatic case_stop_before_start();
        begin_case("stop_before_start");
        expect_armed();
        mark();
        to_edge_phase();
        pulse_stop();
        #(5.0);
        check(stopped === 1'b0, "early stop leaves the stop latch clear");
        pulse_start();
        #(10.0);
        pulse_stop();
        expect_conversion(10.0);
        release_result();
        end_case();
    endtask

    task automatic case_simultaneous_start_stop();
        begin_case("simultaneous_start_stop");
        expect_armed();
        convert(0.0);
        expect_comparator_abort();
        check(stopped_time > ovr_time, "stop latch set only by the forced stop");
        end_case();
    endtask

    task automatic case_shortest_interval();
        real missed_ns;
        begin_case("shortest_interval");
        expect_armed();

        // a stop inside the shortest interval is missed and the start runs to over-range
        missed_ns = 0.6 * model.shortest_interval_ns;
        convert(missed_ns);
        expect_comparator_abort();
        check(stopped_time > ovr_time, "stop latch set only by the forced stop");

        // 1 ns converts, with both flags in the same clock
        convert(1.0);
        expect_conversion(1.0);
        release_result();
        end_case();
    endtask

    // Convert 10 ns, release it and wait in IDLE until clr falls, before arm rises
    task automatic enter_idle_unarmed();
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);
        pulse_reset_tac();
        `WAIT_FOR(clr === 1'b0, RESET_CLOCKS + 2)
        check(clr === 1'b0 && arm === 1'b0, "IDLE entered, not yet armed");
        mark();
    endtask

    // Check for ten clocks that the start just sent left the block armed in IDLE
    task automatic expect_start_ignored(input string what);
        int step, bad;
        bad = 0;
        for (step = 0; step < 10; step++) begin
            @(negedge clk);
            if (mismatch(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0) != "" || started !== 1'b0) bad++;
        end
        check(bad == 0, $sformatf("%s ignored, %0d clocks wrong", what, bad));
    endtask

    task automatic case_start_before_arm();
        begin_case("start_before_arm");
        enter_idle_unarmed();

        // start in the clock between clr falling and arm rising
        pulse_start();
        expect_start_ignored("start before arm");
        end_case();
    endtask

    task automatic case_start_inside_arm_setup();
        begin_case("start_inside_arm_setup");
        enter_idle_unarmed();

        // start just after arm rises, before the start latch takes a start
        @(posedge clk);
        #(0.5 * model.arm_setup_ns);
        check(arm === 1'b1 && ready === 1'b0, "armed, not yet ready");
        pulse_start();
        expect_start_ignored($sformatf("start %.2f ns after arm", 0.5 * model.arm_setup_ns));
        end_case();
    endtask

    task automatic case_start_on_ready();
        begin_case("start_on_ready");
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);

        // start on the rising edge of ready, and convert
        pulse_reset_tac();
        `WAIT_FOR(arm === 1'b1, RESET_CLOCKS + 3)
        check(arm === 1'b1 && ready === 1'b0, "armed, not yet ready");
        mark();
        fork
            @(posedge ready);
            repeat (2) @(posedge clk);
        join_any
        disable fork;
        check(ready === 1'b1, "ready rises");
        pulse_start();
        check(magnitude(start_time - arm_rise_time - CLOCK_NS) < 0.001,
              $sformatf("start one clock after arm (took %.2f ns)", start_time - arm_rise_time));
        #(10.0);
        pulse_stop();
        expect_conversion(10.0);
        release_result();
        end_case();
    endtask

    task automatic case_reset_tac_before_strobe();
        int step, bad;
        begin_case("reset_tac_before_strobe");
        expect_armed();

        // in IDLE
        pulse_reset_tac();
        bad = 0;
        for (step = 0; step < 4; step++) begin
            if (mismatch(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0) != "") bad++;
            @(negedge clk);
        end
        check(bad == 0, "IDLE ignores reset_tac");

        // in CONVERSION, then in HOLD before strobe
        convert(10.0);
        `WAIT_FOR(arm === 1'b0, SYNC_CLOCKS + 3)
        check(arm === 1'b0, "CONVERSION entered");
        reset_tac = 1'b1;
        @(negedge clk);
        reset_tac = 1'b0;
        `WAIT_FOR(stopped_edge >= 0 && cycle >= stopped_edge + SYNC_CLOCKS + 1, SYNC_CLOCKS + 3)
        check(strobe === 1'b0, "HOLD entered before strobe");
        reset_tac = 1'b1;
        @(negedge clk);
        reset_tac = 1'b0;
        expect_conversion(10.0);
        expect_hold(4, diff_mv());
        release_result();
        end_case();
    endtask

    task automatic case_en_fall_wake();
        begin_case("en_fall_wake");
        expect_armed();
        drop_en(3);
        @(negedge clk);
        en = 1'b1;
        `WAIT_FOR(pd === 1'b0, 2)
        repeat (40) @(negedge clk);
        check(boost === 1'b1 && clr === 1'b1, "in WAKE with boost");
        drop_en(10);
        raise_en();
        end_case();
    endtask

    task automatic case_en_fall_idle();
        begin_case("en_fall_idle");
        expect_armed();
        drop_en(10);
        raise_en();
        end_case();
    endtask

    task automatic case_en_low_in_off();
        begin_case("en_low_in_off");
        expect_armed();
        drop_en(3);

        // edges and reset_tac while OFF
        to_edge_phase();
        pulse_start();
        #(5.0);
        pulse_stop();
        pulse_reset_tac();
        expect_off(20);
        raise_en();
        end_case();
    endtask

    task automatic case_en_fall_conversion();
        begin_case("en_fall_conversion");
        expect_armed();
        mark();
        to_edge_phase();
        pulse_start();
        `WAIT_FOR(arm === 1'b0, SYNC_CLOCKS + 3)
        check(arm === 1'b0 && clr === 1'b0, "in CONVERSION");
        drop_en(20);
        check(strobe_rises == 0 && overrange_rises == 0, "no strobe and no overrange");
        raise_en();
        end_case();
    endtask

    task automatic case_en_fall_hold();
        begin_case("en_fall_hold");
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);
        drop_en(10);
        raise_en();
        end_case();
    endtask

    task automatic case_en_fall_reset();
        begin_case("en_fall_reset");
        expect_armed();
        convert(10.0);
        expect_conversion(10.0);
        pulse_reset_tac();
        repeat (2) @(negedge clk);
        check(clr === 1'b1 && arm === 1'b0 && strobe === 1'b0, "in RESET");
        drop_en(RESET_CLOCKS + 10);
        raise_en();
        end_case();
    endtask

    task automatic case_rst_n_in_conversion();
        string text;
        begin_case("rst_n_in_conversion");
        expect_armed();
        convert(10.0);
        `WAIT_FOR(arm === 1'b0, SYNC_CLOCKS + 3)
        check(arm === 1'b0 && strobe === 1'b0, "in CONVERSION");

        // assert rst_n between clock edges, where only the asynchronous reset can act
        #(1.0);
        rst_n = 1'b0;
        #(0.1);
        text = mismatch(1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
        check(text == "", {"outputs reset without a clock:", text});
        @(negedge clk);
        expect_off(4);
        rst_n = 1'b1;
        expect_wake();
        convert(10.0);
        expect_conversion(10.0);
        release_result();
        end_case();
    endtask

    initial begin
        $display("logic bench: tac_fsm with tac_model, clock %.1f ns", CLOCK_NS);
        case_wake_up();
        case_normal_conversion();
        case_stray_stop_in_idle();
        case_second_start_in_conversion();
        case_second_start_in_hold();
        case_overrange_abort();
        case_dead_comparator_timeout();
        case_stop_before_start();
        case_simultaneous_start_stop();
        case_shortest_interval();
        case_start_before_arm();
        case_start_inside_arm_setup();
        case_start_on_ready();
        case_reset_tac_before_strobe();
        case_en_low_in_off();
        case_en_fall_wake();
        case_en_fall_idle();
        case_en_fall_conversion();
        case_en_fall_hold();
        case_en_fall_reset();
        case_rst_n_in_conversion();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
