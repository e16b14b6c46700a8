// ginger-ramp logic testbench
`timescale 1ns/1ps

// Wait at falling clock edges until the condition holds, for at most the given number of clocks
`define WAIT_FOR(condition, clocks) \
    for (int waited = 0; waited < (clocks) && !(condition); waited++) @(negedge clk);

// Take the DAC table as a macro, because Icarus cannot pass a string parameter on to an instance
`ifndef DAC_TABLE
`define DAC_TABLE "tests/cases/dac_table.txt"
`endif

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
    localparam int  CAL_ENTRY_CLOCKS = 3;
    localparam int  CAL_SETTLE_CLOCKS = 120;
    localparam int  CAL_STEP_CLOCKS = 10;
    localparam int  CODES           = 256;
    localparam logic [7:0] MID_SCALE = 8'd128;
    localparam real STROBE_AFTER_STOP_MIN_NS = 25.0;

    // bench settings
    // Edges are placed 1.3 ns after a rising clock edge, so that no latch flag (0.5 ns later) meets a clock edge.
    localparam real EDGE_PHASE_NS   = 1.3;
    localparam real EDGE_WIDTH_NS   = 2.0;
    localparam real TOLERANCE_MV    = 1.0;
    localparam real DITHER_TOLERANCE_MV = 0.05;
    localparam int  CLOCK_LIMIT     = 40000;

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
    logic dith_en = 1'b1;
    logic cal = 1'b0;

    // main pair: state machine and model, the model with its default parameters and the bench's DAC table
    // The models refresh their outputs every 1 ns while they move, as in the model bench, because the checks
    // read held results and settled levels, which do not depend on the step.
    real  outp, outn;
    logic arm, clr, pd, boost, strobe, ready, overrange, shift_off;
    logic started, stopped, ovr;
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

    tac_model #(.dac_table(`DAC_TABLE), .update_step_ns(1.0)) model (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .start_p(start_p), .start_n(start_n), .stop_p(stop_p), .stop_n(stop_n),
        .iref(iref), .vcm(vcm), .outp(outp), .outn(outn),
        .arm(arm), .clr(clr), .pd_lv(pd), .boost_lv(boost),
        .dac_therm(dac_therm), .dac_bin(dac_bin), .shift_off(shift_off),
        .started(started), .stopped(stopped), .ovr_lv(ovr)
    );

    // dead-comparator pair: a threshold out of reach, and start edges of its own
    real  dead_outp, dead_outn;
    logic dead_arm, dead_clr, dead_pd, dead_boost, dead_strobe, dead_ready, dead_overrange;
    logic dead_started, dead_stopped, dead_ovr, dead_shift_off;
    logic [7:0] dead_dither;
    logic [6:0] dead_dac_therm;
    logic [4:0] dead_dac_bin;

    tac_fsm dead_fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac), .dith_en(1'b0), .cal(1'b0),
        .started(dead_started), .stopped(dead_stopped), .ovr(dead_ovr),
        .arm(dead_arm), .clr(dead_clr), .pd(dead_pd), .boost(dead_boost),
        .strobe(dead_strobe), .ready(dead_ready), .overrange(dead_overrange),
        .dither(dead_dither), .dac_therm(dead_dac_therm), .dac_bin(dead_dac_bin), .shift_off(dead_shift_off)
    );

    tac_model #(.trip_threshold_mv(1.0e9), .dac_table(`DAC_TABLE), .update_step_ns(1.0)) dead_model (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .start_p(dead_start_p), .start_n(dead_start_n), .stop_p(idle_p), .stop_n(idle_n),
        .iref(iref), .vcm(vcm), .outp(dead_outp), .outn(dead_outn),
        .arm(dead_arm), .clr(dead_clr), .pd_lv(dead_pd), .boost_lv(dead_boost),
        .dac_therm(dead_dac_therm), .dac_bin(dead_dac_bin), .shift_off(dead_shift_off),
        .started(dead_started), .stopped(dead_stopped), .ovr_lv(dead_ovr)
    );

    // probe model on lines of the bench's own, for the check of an invalid code
    real  probe_outp, probe_outn;
    logic probe_started, probe_stopped, probe_ovr;
    logic [6:0] probe_therm = 7'b0001111;
    logic [4:0] probe_bin = 5'd0;

    tac_model #(.dac_table(`DAC_TABLE), .update_step_ns(1.0)) probe_model (
        .vdda(vdda), .vssa(vssa), .vddd(vddd), .vssd(vssd),
        .start_p(idle_p), .start_n(idle_n), .stop_p(idle_p), .stop_n(idle_n),
        .iref(iref), .vcm(vcm), .outp(probe_outp), .outn(probe_outn),
        .arm(1'b0), .clr(1'b1), .pd_lv(1'b0), .boost_lv(1'b0),
        .dac_therm(probe_therm), .dac_bin(probe_bin), .shift_off(1'b0),
        .started(probe_started), .stopped(probe_stopped), .ovr_lv(probe_ovr)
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

    // edges of shift_off
    int shift_off_rise_edge, shift_off_fall_edge;

    always @(posedge shift_off) shift_off_rise_edge = cycle;
    always @(negedge shift_off) shift_off_fall_edge = cycle;

    // dither of each code, read from the table that the models take
    real table_mv [CODES];

    task automatic read_table();
        int    file, entry, read, given;
        real   value_mv;
        string line;
        given = 0;
        file = $fopen(`DAC_TABLE, "r");
        if (file == 0) begin
            failures++;
            $display("  FAIL cannot open the DAC table %s", `DAC_TABLE);
            return;
        end
        while ($fgets(line, file) > 0) begin
            read = $sscanf(line, "%d %f", entry, value_mv);
            if (line.substr(0, 0) != "#" && read == 2 && entry >= 0 && entry < CODES) begin
                table_mv[entry] = value_mv;
                given++;
            end
        end
        $fclose(file);
        if (given != CODES) begin
            failures++;
            $display("  FAIL the DAC table %s gives %0d of %0d codes", `DAC_TABLE, given, CODES);
        end
    endtask

    // thermometer lines of a code, and the code that the lines carry (-1 if none)
    function automatic logic [6:0] thermometer(input logic [7:0] code);
        return 7'((1 << code[7:5]) - 1);
    endfunction

    function automatic int line_code(input logic [6:0] therm, input logic [4:0] bin);
        int units;
        if ($isunknown(therm) || $isunknown(bin)) return -1;
        units = $countones(therm);
        if (therm != thermometer(8'(32 * units))) return -1;
        return 32 * units + int'(bin);
    endfunction

    // the DAC lines must carry dither at every clock, and at every strobe they must decode to it
    int    lines_wrong = 0;
    string lines_first_wrong = "";

    always @(negedge clk) begin
        if ($isunknown(dither) || dac_therm !== thermometer(dither) || dac_bin !== dither[4:0]) begin
            if (lines_wrong == 0)
                lines_first_wrong = $sformatf("at %.1f ns, dither %b, therm %b, bin %b", $realtime, dither, dac_therm,
                                              dac_bin);
            lines_wrong++;
        end
    end

    always @(posedge strobe) begin
        #(0.1);
        if (line_code(dac_therm, dac_bin) != int'(dither)) begin
            if (lines_wrong == 0)
                lines_first_wrong = $sformatf("strobe at %.1f ns, dither %0d, lines decode to %0d", $realtime, dither,
                                              line_code(dac_therm, dac_bin));
            lines_wrong++;
        end
    end

    // Outside calibration the dither code may change only on the first clock of RESET, which begins where
    // clr rises with strobe falling or overrange rising, and under rst_n.
    logic [7:0] dither_before = MID_SCALE;
    logic       clr_before = 1'b1, strobe_before = 1'b0, overrange_before = 1'b0, shift_off_before = 1'b0;
    logic       rst_n_fell = 1'b0;
    int         reset_entry_edge = -10;
    int         code_changes = 0;
    int         code_change_edge = -1;
    int         code_wrong = 0;
    string      code_first_wrong = "";

    always @(negedge rst_n) rst_n_fell = 1'b1;

    always @(negedge clk) begin
        if (clr === 1'b1 && clr_before === 1'b0
                && ((strobe_before === 1'b1 && strobe === 1'b0) || (overrange === 1'b1 && overrange_before === 1'b0)))
            reset_entry_edge = cycle;
        if (dither !== dither_before && shift_off === 1'b0 && shift_off_before === 1'b0 && !rst_n_fell) begin
            code_changes++;
            code_change_edge = cycle;
            if (cycle != reset_entry_edge + 1 || clr !== 1'b1) begin
                if (code_wrong == 0)
                    code_first_wrong = $sformatf("%0d to %0d at %.1f ns, %0d clocks after RESET began", dither_before,
                                                 dither, $realtime, cycle - reset_entry_edge);
                code_wrong++;
            end
        end
        rst_n_fell = 1'b0;
        dither_before = dither;
        clr_before = clr;
        strobe_before = strobe;
        overrange_before = overrange;
        shift_off_before = shift_off;
    end

    // successor of each code, recorded over a whole period of the sequence
    logic [7:0] next_code [CODES];
    bit         successors_known = 1'b0;

    // calibration must hold clr and shift_off high, with no arm, ready, start, strobe of a conversion or overrange
    bit    calibration_watch = 1'b0;
    int    calibration_wrong = 0;
    string calibration_first_wrong = "";

    always @(negedge clk) begin
        if (calibration_watch && (clr !== 1'b1 || shift_off !== 1'b1 || arm !== 1'b0 || ready !== 1'b0
                                  || overrange !== 1'b0 || started !== 1'b0 || stopped !== 1'b0)) begin
            if (calibration_wrong == 0)
                calibration_first_wrong = $sformatf("at %.1f ns, clr %b, shift_off %b, arm %b, ready %b, overrange %b, started %b",
                                                    $realtime, clr, shift_off, arm, ready, overrange, started);
            calibration_wrong++;
        end
    end

    // case bookkeeping
    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        ready_wrong = 0;
        lines_wrong = 0;
        code_wrong = 0;
        calibration_wrong = 0;
    endtask

    task automatic end_case();
        check(ready_wrong == 0, $sformatf("ready rises one clock after arm and falls with it, %0d clocks wrong, first %s",
                                          ready_wrong, ready_first_wrong));
        check(lines_wrong == 0, $sformatf("DAC lines split dither into thermometer and binary, %0d wrong, first %s",
                                          lines_wrong, lines_first_wrong));
        check(code_wrong == 0, $sformatf("dither code changes only on the first clock of RESET, %0d wrong, first %s",
                                         code_wrong, code_first_wrong));
        check(calibration_wrong == 0, $sformatf("clr and shift_off high and nothing armed in calibration, %0d clocks wrong, first %s",
                                                calibration_wrong, calibration_first_wrong));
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
    logic [7:0] code_at_mark;

    task automatic mark();
        code_at_mark = dither;
        code_changes = 0;
        shift_off_rise_edge = -1;
        shift_off_fall_edge = -1;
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
        if (shift_off !== 1'b0)           text = {text, $sformatf(" shift_off %b", shift_off)};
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
    task automatic expect_conversion(input real interval_ns);
        expect_result(interval_ns);
        check(arm_fall_edge == started_edge + SYNC_CLOCKS + 1,
              $sformatf("arm falls on entering CONVERSION, %0d clocks after started (took %0d)",
                        SYNC_CLOCKS + 1, arm_fall_edge - started_edge));
        check(ready_fall_edge == arm_fall_edge, "ready falls with arm");
    endtask

    // Check strobe and the held result of a conversion, whenever arm fell
    // The stopped flag takes two clocks through the synchroniser and one into HOLD, and strobe follows 4 clocks later.
    // A start flag in the same clock as the stop flag delays HOLD by one clock, because CONVERSION comes first.
    task automatic expect_result(input real interval_ns);
        int  strobe_edge;
        real result_mv;
        `WAIT_FOR(strobe === 1'b1, SYNC_CLOCKS + STROBE_CLOCKS + 6)
        check(strobe === 1'b1, "strobe rises after the stop");
        check(started_edge >= 0 && stopped_edge >= 0, "model raises started and stopped");
        strobe_edge = stopped_edge + SYNC_CLOCKS + 1 + STROBE_CLOCKS + (started_edge == stopped_edge);
        check(strobe_rise_edge == strobe_edge,
              $sformatf("strobe %0d clocks after stopped (took %0d)",
                        strobe_edge - stopped_edge, strobe_rise_edge - stopped_edge));
        check(strobe_rise_time - stop_time >= STROBE_AFTER_STOP_MIN_NS,
              $sformatf("strobe at least %.0f ns after the stop edge (took %.1f ns)",
                        STROBE_AFTER_STOP_MIN_NS, strobe_rise_time - stop_time));
        check(clr_rises == 0 && overrange_rises == 0, "no clr and no overrange during the conversion");
        check(strobe_rises == 1, $sformatf("one strobe (saw %0d)", strobe_rises));
        check(code_changes == 0, "dither code held from the start to strobe");
        check(!$isunknown(dither), "dither known at strobe");
        result_mv = diff_mv() - table_mv[dither];
        check(magnitude(result_mv - expected_mv(interval_ns)) <= DITHER_TOLERANCE_MV,
              $sformatf("held result less the dither of code %0d %.3f mV for %.2f ns, expected %.3f mV", dither,
                        result_mv, interval_ns, expected_mv(interval_ns)));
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
        check(magnitude(diff_mv() - table_mv[dither] - model.pedestal_mv) <= TOLERANCE_MV,
              $sformatf("output back at the pedestal and dither when armed (%.2f mV)", diff_mv()));
        expect_code_step();
        expect_ready();
    endtask

    // Check that RESET changed the dither code once, to its successor or with dith_en low to mid-scale
    task automatic expect_code_step();
        if (dith_en) begin
            check(code_changes == 1 && code_change_edge == clr_rise_edge + 1,
                  $sformatf("dither code stepped once, on the first clock of RESET (%0d steps)", code_changes));
            if (successors_known)
                check(dither == next_code[code_at_mark],
                      $sformatf("dither code %0d follows %0d (expected %0d)", dither, code_at_mark, next_code[code_at_mark]));
        end else begin
            check(dither === MID_SCALE, $sformatf("dither code at mid-scale after RESET with dith_en low (%0d)", dither));
            check(code_changes == (code_at_mark != MID_SCALE), "dither code changed at most once");
        end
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
        expect_code_step();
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
        check(dither === MID_SCALE && shift_off === 1'b0, "dither code at mid-scale and the shift on after reset");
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

    // 256 conversions over the range: every code once, and each result less its dither on the line
    task automatic case_dither_sequence();
        int         seen [CODES];
        logic [7:0] order [CODES];
        int         missing, narrow, lowest, highest, entry;
        real        interval_ns, error_mv, worst_mv;
        begin_case("dither_sequence");
        expect_armed();
        for (int code = 0; code < CODES; code++) seen[code] = 0;
        worst_mv = 0.0;
        for (int conversion = 0; conversion < CODES; conversion++) begin
            interval_ns = 1.0 + 0.07 * ((37 * conversion) % CODES);
            convert(interval_ns);
            expect_conversion(interval_ns);
            order[conversion] = dither;
            seen[dither]++;
            error_mv = magnitude(diff_mv() - table_mv[dither] - expected_mv(interval_ns));
            if (error_mv > worst_mv) worst_mv = error_mv;
            release_result();
        end

        // every code once, and the sequence back at its start
        missing = 0;
        for (int code = 0; code < CODES; code++) if (seen[code] != 1) missing++;
        check(missing == 0, $sformatf("every code once in %0d conversions, %0d codes missing or repeated", CODES, missing));
        check(dither == order[0], "sequence repeats after 256 conversions");
        for (int conversion = 0; conversion < CODES; conversion++)
            next_code[order[conversion]] = order[(conversion + 1) % CODES];
        successors_known = (missing == 0);

        // every run of 8 codes spans at least a quarter of the range, which a count would not
        narrow = 0;
        for (int first = 0; first < CODES; first++) begin
            lowest = CODES;
            highest = -1;
            for (int step = 0; step < 8; step++) begin
                entry = int'(order[(first + step) % CODES]);
                if (entry < lowest) lowest = entry;
                if (entry > highest) highest = entry;
            end
            if (highest - lowest < CODES / 4) narrow++;
        end
        check(narrow == 0, $sformatf("every run of 8 conversions spans a quarter of the codes, %0d runs narrower", narrow));
        $display("checked %0d dithered conversions, largest error of a result less its dither %.4f mV", CODES, worst_mv);
        end_case();
    endtask

    task automatic case_dither_off();
        begin_case("dither_off");
        expect_armed();

        // dith_en low sends the next code to mid-scale and holds it there
        dith_en = 1'b0;
        for (int conversion = 0; conversion < 3; conversion++) begin
            convert(4.0 + 6.0 * conversion);
            expect_conversion(4.0 + 6.0 * conversion);
            if (conversion > 0) check(dither === MID_SCALE, "mid-scale code at strobe with dith_en low");
            release_result();
        end

        // dithering again starts from mid-scale's successor
        dith_en = 1'b1;
        convert(10.0);
        expect_conversion(10.0);
        check(dither === MID_SCALE, "mid-scale code until the next RESET");
        release_result();
        end_case();
    endtask

    // Step through the first calibration codes, each strobe taken after hold clocks, with starts sent on the way
    task automatic calibrate(input int entry_edge, input int codes);
        int  set_edge, expected_edge, late, wrong_code, held_wrong, value_wrong, taken;
        real worst_mv, error_mv;
        late = 0;
        wrong_code = 0;
        held_wrong = 0;
        value_wrong = 0;
        taken = 0;
        worst_mv = 0.0;
        set_edge = entry_edge + CAL_SETTLE_CLOCKS;
        for (int code = 0; code < codes; code++) begin
            `WAIT_FOR(strobe === 1'b1, (code == 0 ? CAL_SETTLE_CLOCKS : 0) + CAL_STEP_CLOCKS + 4)
            if (strobe !== 1'b1) break;
            expected_edge = set_edge + CAL_STEP_CLOCKS;
            if (strobe_rise_edge != expected_edge) late++;
            if (dither !== 8'(code)) wrong_code++;
            error_mv = magnitude(diff_mv() - model.cal_centre_mv - table_mv[code]);
            if (error_mv > worst_mv) worst_mv = error_mv;
            if (error_mv > DITHER_TOLERANCE_MV) value_wrong++;

            // hold the strobe for up to three clocks, with a start in the first code's hold
            if (code == 0) begin
                to_edge_phase();
                pulse_start();
            end
            for (int step = 0; step < code % 4; step++) begin
                @(negedge clk);
                if (strobe !== 1'b1 || dither !== 8'(code)) held_wrong++;
            end

            // take the code, and the next one is set on the same clock
            pulse_reset_tac();
            if (strobe !== 1'b0 || strobe_fall_edge != cycle) held_wrong++;
            set_edge = strobe_fall_edge;
            taken++;
        end
        check(taken == codes, $sformatf("a strobe for each of the %0d codes (took %0d)", codes, taken));
        check(strobe_rises == codes, $sformatf("one strobe for each code (saw %0d)", strobe_rises));
        check(wrong_code == 0, $sformatf("codes 0 to %0d in order on dither, %0d wrong", codes - 1, wrong_code));
        check(late == 0, $sformatf("strobe %0d clocks after each code is set, and %0d more after entry, %0d wrong",
                                   CAL_STEP_CLOCKS, CAL_SETTLE_CLOCKS, late));
        check(held_wrong == 0, $sformatf("strobe and code held until reset_tac, %0d wrong", held_wrong));
        check(value_wrong == 0, $sformatf("output at the centre plus each code's dither, %0d codes off by more than %.2f mV",
                                          value_wrong, DITHER_TOLERANCE_MV));
        $display("checked %0d calibration codes, largest error of the output against the centre plus the dither %.4f mV",
                 taken, worst_mv);
    endtask

    // Drop cal at a falling clock edge, then check the recovery and the return to IDLE with the code given
    task automatic leave_calibration(input logic [7:0] code_before);
        int cal_low_edge;
        @(negedge clk);
        cal = 1'b0;
        calibration_watch = 1'b0;
        cal_low_edge = cycle + 1;
        @(negedge clk);
        check(shift_off === 1'b0 && shift_off_fall_edge == cal_low_edge && strobe === 1'b0 && clr === 1'b1,
              "shift_off and strobe fall on the clock that samples cal low, clr stays high");
        check(dither === code_before, $sformatf("DAC back on the dither code %0d (%0d)", code_before, dither));
        `WAIT_FOR(arm === 1'b1, CAL_SETTLE_CLOCKS + 4)
        check(clr_fall_edge - shift_off_fall_edge == CAL_SETTLE_CLOCKS,
              $sformatf("clr held %0d clocks after shift_off falls (took %0d)", CAL_SETTLE_CLOCKS,
                        clr_fall_edge - shift_off_fall_edge));
        check(arm_rise_edge == clr_fall_edge + 1, "arm one clock after clr falls");
        check(magnitude(diff_mv() - table_mv[dither] - model.pedestal_mv) <= DITHER_TOLERANCE_MV,
              $sformatf("output back at the pedestal and dither when armed (%.3f mV)", diff_mv()));
        expect_ready();
    endtask

    // Raise cal in an armed IDLE and check the entry
    // arm and ready fall on the clock that samples cal, and the integrators stay released until calibration
    // begins, CAL_ENTRY_CLOCKS later.
    task automatic enter_calibration(output int entry_edge);
        int cal_edge, bad;
        mark();
        @(negedge clk);
        cal = 1'b1;
        cal_edge = cycle + 1;
        bad = 0;
        for (int step = 0; step < CAL_ENTRY_CLOCKS; step++) begin
            @(negedge clk);
            if (arm !== 1'b0 || ready !== 1'b0 || clr !== 1'b0 || shift_off !== 1'b0 || strobe !== 1'b0) bad++;
        end
        check(arm_fall_edge == cal_edge && ready_fall_edge == cal_edge,
              "arm and ready fall on the clock that samples cal");
        check(bad == 0, $sformatf("integrators released with nothing armed for %0d clocks, %0d clocks wrong",
                                  CAL_ENTRY_CLOCKS, bad));
        @(negedge clk);
        entry_edge = cal_edge + CAL_ENTRY_CLOCKS;
        check(shift_off === 1'b1 && clr === 1'b1 && shift_off_rise_edge == entry_edge && clr_rise_edge == entry_edge,
              $sformatf("shift_off and clr rise %0d clocks after the clock that samples cal (took %0d)",
                        CAL_ENTRY_CLOCKS, shift_off_rise_edge - cal_edge));
        check(dither === 8'd0, "DAC at code 0");
        calibration_watch = 1'b1;
    endtask

    task automatic case_calibration();
        logic [7:0] code_before;
        int         entry_edge;
        begin_case("calibration");
        expect_armed();
        code_before = dither;
        enter_calibration(entry_edge);

        // a start while settling
        repeat (20) @(negedge clk);
        to_edge_phase();
        pulse_start();
        calibrate(entry_edge, CODES);

        // hold after the last code, with a start and reset_tac on the way
        mark();
        repeat (10) @(negedge clk);
        to_edge_phase();
        pulse_start();
        pulse_reset_tac();
        repeat (30) @(negedge clk);
        check(strobe_rises == 0 && strobe === 1'b0, "no strobe after the last code");
        check(dither === 8'd255, "DAC held at code 255");
        leave_calibration(code_before);

        // conversions continue the sequence from the code before calibration
        convert(10.0);
        expect_conversion(10.0);
        check(dither === code_before, $sformatf("first conversion on the code before calibration, %0d (%0d)", code_before,
                                                dither));
        release_result();
        convert(7.0);
        expect_conversion(7.0);
        release_result();
        end_case();
    endtask

    task automatic case_calibration_abandoned();
        logic [7:0] code_before;
        int         entry_edge;
        begin_case("calibration_abandoned");
        expect_armed();
        code_before = dither;

        // cal low while settling
        enter_calibration(entry_edge);
        repeat (40) @(negedge clk);
        leave_calibration(code_before);
        check(strobe_rises == 0, "no strobe");

        // cal low while the strobe of code 3 is high
        enter_calibration(entry_edge);
        for (int code = 0; code < 3; code++) begin
            `WAIT_FOR(strobe === 1'b1, CAL_SETTLE_CLOCKS + CAL_STEP_CLOCKS + 4)
            pulse_reset_tac();
        end
        `WAIT_FOR(strobe === 1'b1, CAL_STEP_CLOCKS + 4)
        check(strobe === 1'b1 && dither === 8'd3, "strobe of code 3");
        leave_calibration(code_before);
        check(strobe_rises == 4, $sformatf("four strobes (saw %0d)", strobe_rises));

        // a conversion on the code before calibration
        convert(10.0);
        expect_conversion(10.0);
        check(dither === code_before, "conversion on the code before calibration");
        release_result();
        end_case();
    endtask

    task automatic case_cal_outside_idle();
        int         request_edge, wake_edge;
        logic [7:0] code_before;
        begin_case("cal_outside_idle");
        expect_armed();

        // cal raised in CONVERSION waits for the strobe, reset_tac, RESET and one clock of IDLE
        convert(10.0);
        `WAIT_FOR(arm === 1'b0, SYNC_CLOCKS + 3)
        check(arm === 1'b0, "CONVERSION entered");
        cal = 1'b1;
        expect_conversion(10.0);
        check(shift_off === 1'b0, "no calibration before strobe");
        code_before = dither;
        @(negedge clk);
        reset_tac = 1'b1;
        request_edge = cycle + 1;
        @(negedge clk);
        reset_tac = 1'b0;
        `WAIT_FOR(shift_off === 1'b1, RESET_CLOCKS + 4)
        check(shift_off_rise_edge == request_edge + RESET_CLOCKS + 1,
              $sformatf("calibration %0d clocks after reset_tac, after RESET and one clock of IDLE (took %0d)",
                        RESET_CLOCKS + 1, shift_off_rise_edge - request_edge));
        check(clr === 1'b1 && clr_rise_edge == request_edge && clr_fall_edge == -1 && arm_rise_edge == -1,
              "clr held from RESET into calibration, no arm");
        check(code_changes == 1 && code_change_edge == request_edge + 1, "dither code stepped in RESET");
        calibration_watch = 1'b1;
        repeat (20) @(negedge clk);
        leave_calibration(successors_known ? next_code[code_before] : dither);

        // cal raised in OFF waits for the wake-up
        code_before = dither;
        drop_en(3);
        mark();
        cal = 1'b1;
        @(negedge clk);
        en = 1'b1;
        wake_edge = cycle + 1;
        `WAIT_FOR(shift_off === 1'b1, WAKE_CLOCKS + 4)
        check(shift_off_rise_edge == wake_edge + WAKE_CLOCKS + 1,
              $sformatf("calibration after %0d clocks of WAKE and one of IDLE (took %0d)", WAKE_CLOCKS,
                        shift_off_rise_edge - wake_edge));
        check(clr === 1'b1 && clr_fall_edge == -1 && arm_rise_edge == -1, "clr held from WAKE into calibration, no arm");
        calibration_watch = 1'b1;
        repeat (10) @(negedge clk);
        leave_calibration(code_before);
        end_case();
    endtask

    // A start taken up to three clocks before the clock that samples cal converts, and calibration follows
    task automatic case_start_before_cal();
        int         cal_edge, request_edge, entry_edge, arm_fall_expected;
        real        interval_ns;
        logic [7:0] code_strobed;
        begin_case("start_before_cal");
        for (int lead = 0; lead <= 3; lead++) begin
            expect_armed();
            interval_ns = 6.0 + 3.0 * lead;

            // start, its stop, and cal high at the clock lead clocks after the one that first samples started
            mark();
            to_edge_phase();
            pulse_start();
            fork
                begin
                    #(interval_ns);
                    pulse_stop();
                end
            join_none
            repeat (lead + 1) @(negedge clk);
            cal = 1'b1;
            cal_edge = cycle + 1;
            expect_result(interval_ns);
            check(shift_off === 1'b0 && shift_off_rise_edge == -1,
                  $sformatf("start %0d clocks before cal converts before calibration", lead));
            arm_fall_expected = started_edge + SYNC_CLOCKS + 1;
            if (cal_edge < arm_fall_expected) arm_fall_expected = cal_edge;
            check(arm_fall_edge == arm_fall_expected && ready_fall_edge == arm_fall_edge,
                  $sformatf("arm and ready fall %0d clocks after started, at cal or CONVERSION (took %0d)",
                            arm_fall_expected - started_edge, arm_fall_edge - started_edge));
            code_strobed = dither;

            // reset_tac, RESET and one clock of IDLE, then calibration from code 0
            @(negedge clk);
            reset_tac = 1'b1;
            request_edge = cycle + 1;
            @(negedge clk);
            reset_tac = 1'b0;
            `WAIT_FOR(shift_off === 1'b1, RESET_CLOCKS + 4)
            check(shift_off_rise_edge == request_edge + RESET_CLOCKS + 1,
                  $sformatf("calibration %0d clocks after reset_tac (took %0d)", RESET_CLOCKS + 1,
                            shift_off_rise_edge - request_edge));
            check(clr === 1'b1 && clr_rise_edge == request_edge && clr_fall_edge == -1 && arm_rise_edge == -1,
                  "clr held from RESET into calibration, no arm");
            check(code_changes == 1 && code_change_edge == request_edge + 1, "dither code stepped in RESET");
            calibration_watch = 1'b1;
            entry_edge = shift_off_rise_edge;
            mark();
            calibrate(entry_edge, 3);
            leave_calibration(successors_known ? next_code[code_strobed] : 8'(MID_SCALE));
        end
        end_case();
    endtask

    task automatic case_cal_without_start();
        int         cal_edge, entry_edge;
        logic [7:0] code_before;
        begin_case("cal_without_start");
        expect_armed();
        code_before = dither;

        // a start just after arm falls is not taken, and calibration follows the wait
        mark();
        @(negedge clk);
        cal = 1'b1;
        cal_edge = cycle + 1;
        to_edge_phase();
        pulse_start();
        `WAIT_FOR(shift_off === 1'b1, CAL_ENTRY_CLOCKS + 2)
        check(shift_off === 1'b1 && shift_off_rise_edge == cal_edge + CAL_ENTRY_CLOCKS && clr_rise_edge == shift_off_rise_edge,
              $sformatf("calibration %0d clocks after the clock that samples cal (took %0d)", CAL_ENTRY_CLOCKS,
                        shift_off_rise_edge - cal_edge));
        check(arm_fall_edge == cal_edge && ready_fall_edge == cal_edge, "arm and ready fall on the clock that samples cal");
        check(started === 1'b0 && started_edge == -1, "start after arm fell not taken");
        calibration_watch = 1'b1;
        entry_edge = shift_off_rise_edge;
        calibrate(entry_edge, 2);
        leave_calibration(code_before);

        // cal high for one clock: arm back at the end of the wait, with no clr and no calibration
        mark();
        @(negedge clk);
        cal = 1'b1;
        cal_edge = cycle + 1;
        @(negedge clk);
        cal = 1'b0;
        `WAIT_FOR(arm === 1'b1, CAL_ENTRY_CLOCKS + 2)
        check(arm_fall_edge == cal_edge && arm_rise_edge == cal_edge + CAL_ENTRY_CLOCKS,
              $sformatf("arm low for %0d clocks after a short cal (took %0d)", CAL_ENTRY_CLOCKS,
                        arm_rise_edge - arm_fall_edge));
        check(clr_rises == 0 && shift_off_rise_edge == -1 && strobe_rises == 0, "no clr, calibration or strobe");
        expect_ready();
        check(code_changes == 0 && dither === code_before, "dither code held");
        convert(10.0);
        expect_conversion(10.0);
        release_result();
        end_case();
    endtask

    task automatic case_en_fall_calibration();
        int entry_edge;
        begin_case("en_fall_calibration");
        expect_armed();
        enter_calibration(entry_edge);
        `WAIT_FOR(strobe === 1'b1, CAL_SETTLE_CLOCKS + CAL_STEP_CLOCKS + 4)
        check(strobe === 1'b1 && dither === 8'd0, "strobe of code 0");
        calibration_watch = 1'b0;
        drop_en(10);
        cal = 1'b0;
        raise_en();
        end_case();
    endtask

    // The model must refuse lines that are no thermometer code, and the state machines must never send one
    task automatic case_dac_lines();
        int errors_before;
        begin_case("dac_lines");
        check(model.code_errors == 0 && dead_model.code_errors == 0, "no invalid code from the state machines");
        errors_before = probe_model.code_errors;

        // code 101 is three thermometer units and binary 5
        probe_therm = 7'b0000111;
        probe_bin = 5'd5;
        #(100.0);
        check(magnitude(1000.0 * (probe_outp - probe_outn) - probe_model.pedestal_mv - table_mv[101]) <= DITHER_TOLERANCE_MV,
              $sformatf("probe model at the pedestal and the dither of code 101 (%.3f mV)",
                        1000.0 * (probe_outp - probe_outn) - probe_model.pedestal_mv));
        check(probe_model.code_errors == errors_before, "a valid code raises no error");
        $display("  note dac_lines: the model reports the invalid code that follows");
        probe_therm = 7'b0000101;
        #(10.0);
        check(probe_model.code_errors == errors_before + 1, "the model reports lines that are no thermometer code");
        probe_therm = 7'b0001111;
        probe_bin = 5'd0;
        #(10.0);
        check(probe_model.code_errors == errors_before + 1, "valid lines again raise no error");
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
        $display("logic bench: tac_fsm with tac_model, clock %.1f ns, DAC table %s", CLOCK_NS, `DAC_TABLE);
        read_table();
        case_wake_up();
        case_normal_conversion();
        case_dither_sequence();
        case_dither_off();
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
        case_calibration();
        case_calibration_abandoned();
        case_cal_outside_idle();
        case_start_before_cal();
        case_cal_without_start();
        case_en_fall_calibration();
        case_dac_lines();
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
