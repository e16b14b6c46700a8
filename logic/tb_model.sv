// ginger-ramp model bench
`timescale 1ns/1ps

module tb_model #(
    parameter real vdda_v      = 3.3,
    parameter real vddd_v      = 1.2,
    parameter int  transfer_points = 200,
    parameter int  dithered_conversions = 16,
    parameter int  seed        = 1
);

    localparam real CLOCK_NS       = 5.0;
    localparam real FULL_SCALE_NS  = 20.0;
    localparam int  WAIT_CLOCKS    = 400;
    localparam real EDGE_HIGH_V    = 1.3;
    localparam real EDGE_LOW_V     = 1.1;
    localparam int  CODES          = 256;
    localparam int  MID_CODE       = 128;
    localparam real MECHANICS_TOLERANCE_MV = 0.01;

    // macro and state machine
    real  start_p = EDGE_LOW_V, start_n = EDGE_HIGH_V, stop_p = EDGE_LOW_V, stop_n = EDGE_HIGH_V;
    real  vdda = vdda_v, vddd = vddd_v, vcm = 0.6;
    real  outp, outn;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic reset_tac = 1'b0;
    logic dith_en = 1'b0;
    logic cal = 1'b0;
    logic arm, clr, pd, boost, strobe, ready, overrange, shift_off;
    logic started, stopped, ovr_lv;
    logic [7:0] dither;
    logic [6:0] dac_therm;
    logic [4:0] dac_bin;
    int   failures = 0;
    int   transfer_file, calibration_file;
    int   strobed_code = -1;
    bit   codes_seen [CODES];
    int   distinct_codes;
    real  t_enable;

    // take the corner's parameters from the list that the model bench writes
    tac_model #(
        .update_step_ns(1.0),
        .seed(seed),
`include "tac_model_parameters.svh"
    ) macro (
        .vdda(vdda), .vssa(0.0), .vddd(vddd), .vssd(0.0),
        .start_p(start_p), .start_n(start_n), .stop_p(stop_p), .stop_n(stop_n),
        .iref(0.0), .vcm(vcm), .outp(outp), .outn(outn),
        .arm(arm), .clr(clr), .pd_lv(pd), .boost_lv(boost),
        .dac_therm(dac_therm), .dac_bin(dac_bin), .shift_off(shift_off),
        .started(started), .stopped(stopped), .ovr_lv(ovr_lv)
    );

    tac_fsm fsm (
        .clk(clk), .rst_n(rst_n), .en(en), .reset_tac(reset_tac), .dith_en(dith_en), .cal(cal),
        .started(started), .stopped(stopped), .ovr(ovr_lv),
        .arm(arm), .clr(clr), .pd(pd), .boost(boost),
        .strobe(strobe), .ready(ready), .overrange(overrange),
        .dither(dither), .dac_therm(dac_therm), .dac_bin(dac_bin), .shift_off(shift_off)
    );

    always #(CLOCK_NS / 2) clk = !clk;

    // one differential edge on a pair, held for 3 ns
    task automatic edge_start();
        start_p = EDGE_HIGH_V;
        start_n = EDGE_LOW_V;
        #3 start_p = EDGE_LOW_V;
        start_n = EDGE_HIGH_V;
    endtask

    task automatic edge_stop();
        stop_p = EDGE_HIGH_V;
        stop_n = EDGE_LOW_V;
        #3 stop_p = EDGE_LOW_V;
        stop_n = EDGE_HIGH_V;
    endtask

    // wait for ready, at most a count of clocks
    task automatic await_ready(output logic seen);
        seen = (ready === 1'b1);
        if (!seen) begin
            fork
                begin
                    @(posedge ready);
                    seen = 1'b1;
                end
                repeat (WAIT_CLOCKS) @(posedge clk);
            join_any
            disable fork;
        end
        if (!seen) begin
            failures++;
            $display("model bench: no ready within %0d clocks at %0t", WAIT_CLOCKS, $realtime);
        end
    endtask

    // wait for strobe or for an over-range abort, at most a count of clocks
    task automatic await_result(output logic valid);
        logic aborted;
        valid = 1'b0;
        aborted = 1'b0;
        fork
            begin
                @(posedge strobe);
                valid = 1'b1;
                strobed_code = dither;
            end
            @(posedge overrange) aborted = 1'b1;
            repeat (WAIT_CLOCKS) @(posedge clk);
        join_any
        disable fork;
        if (!valid && !aborted) begin
            failures++;
            $display("model bench: neither strobe nor overrange within %0d clocks at %0t", WAIT_CLOCKS,
                     $realtime);
        end
    endtask

    // one conversion: start, stop after the interval, result at strobe, reset_tac one clock later
    task automatic convert(input real interval_ns, input real phase_ns, output real held_mv,
                           output logic valid, output real stop_at_ns);
        logic seen;
        await_ready(seen);
        #(phase_ns);
        fork
            edge_start();
            begin
                #(interval_ns);
                stop_at_ns = $realtime;
                edge_stop();
            end
        join
        held_mv = 0.0;
        await_result(valid);
        if (valid) begin
            held_mv = 1.0e3 * (outp - outn);
            @(posedge clk) reset_tac <= 1'b1;
            @(posedge clk) reset_tac <= 1'b0;
        end
    endtask

    // a conversion that must give a result
    task automatic convert_valid(input real interval_ns, input real phase_ns, output real held_mv,
                                 output real stop_at_ns);
        logic valid;
        convert(interval_ns, phase_ns, held_mv, valid, stop_at_ns);
        if (!valid) begin
            failures++;
            $display("model bench: the %.1f ns conversion at %0t gave no strobe", interval_ns, $realtime);
        end
    endtask

    function automatic real abs_mv(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    initial begin
        real  held_mv, stop_at_ns, start_at_ns, trip_at_ns, interval_ns, reference_mv, worst_mv;
        logic valid, seen;
        int   accepted;

        // power up, then a 19 ns conversion 1 us after en
        #20 rst_n = 1'b1;
        #30 en = 1'b1;
        t_enable = $realtime;
        #(1000.0 - 4.0 * CLOCK_NS);
        await_ready(seen);
        #(t_enable + 1000.0 - $realtime);
        convert_valid(19.0, 0.0, held_mv, stop_at_ns);
        $display("wake_held_mv = %.6f", held_mv);

        // settled conversions
        #(20000.0);
        convert_valid(2.0, 1.3, held_mv, stop_at_ns);
        $display("held 2.0 %.6f", held_mv);
        convert_valid(10.0, 2.1, held_mv, stop_at_ns);
        $display("held 10.0 %.6f", held_mv);
        convert_valid(18.0, 3.7, held_mv, stop_at_ns);
        $display("held 18.0 %.6f", held_mv);
        convert_valid(19.0, 0.0, held_mv, stop_at_ns);
        $display("settled_held_mv = %.6f", held_mv);

        // an unstopped start, which the comparator aborts
        await_ready(seen);
        start_at_ns = $realtime;
        edge_start();
        fork
            begin
                @(posedge macro.ovr);
                trip_at_ns = $realtime;
            end
            repeat (WAIT_CLOCKS) @(posedge clk);
        join_any
        disable fork;
        await_result(valid);
        if (valid || macro.ovr !== 1'b1) begin
            failures++;
            $display("model bench: the unstopped start was not aborted by the comparator");
        end
        $display("trip_ns = %.6f", trip_at_ns - start_at_ns);

        // dead time from a stop to the next ready, with the ADC done at strobe
        convert_valid(10.0, 0.0, held_mv, stop_at_ns);
        await_ready(seen);
        $display("dead_time_ns = %.6f", $realtime - stop_at_ns);

        // transfer at mid-scale dither, on a grid of intervals up to full scale
        transfer_file = $fopen("transfer.txt", "w");
        accepted = 0;
        for (int point = 1; point <= transfer_points; point++) begin
            interval_ns = FULL_SCALE_NS * $itor(point) / $itor(transfer_points);
            convert(interval_ns, 1.3, held_mv, valid, stop_at_ns);
            if (valid) begin
                $fdisplay(transfer_file, "%.6f %.6f", interval_ns, held_mv);
                accepted++;
            end
        end
        $fclose(transfer_file);
        $display("transfer_points = %0d", accepted);

        // dithered conversions of one interval, each moved back by its strobed code's value
        convert_valid(10.0, 1.3, reference_mv, stop_at_ns);
        reference_mv -= macro.dither_table_mv[MID_CODE];
        dith_en = 1'b1;
        worst_mv = 0.0;
        for (int count = 0; count < dithered_conversions; count++) begin
            convert_valid(10.0, 1.3, held_mv, stop_at_ns);
            codes_seen[strobed_code] = 1'b1;
            worst_mv = (abs_mv(held_mv - macro.dither_table_mv[strobed_code] - reference_mv) > worst_mv)
                ? abs_mv(held_mv - macro.dither_table_mv[strobed_code] - reference_mv) : worst_mv;
        end
        dith_en = 1'b0;
        convert_valid(10.0, 1.3, held_mv, stop_at_ns);
        distinct_codes = 0;
        foreach (codes_seen[code]) distinct_codes += codes_seen[code];
        if (worst_mv > MECHANICS_TOLERANCE_MV || distinct_codes < dithered_conversions / 2) begin
            failures++;
            $display("model bench: dithered results off by %.6f mV after subtraction, %0d codes seen", worst_mv,
                     distinct_codes);
        end
        $display("dither_subtracted_error_mv = %.6f", worst_mv);

        // calibration from IDLE: one strobe for each code, in order
        await_ready(seen);
        calibration_file = $fopen("calibration.txt", "w");
        cal = 1'b1;
        for (int code = 0; code < CODES; code++) begin
            await_result(valid);
            if (!valid || strobed_code != code) begin
                failures++;
                $display("model bench: calibration strobe %0d gave code %0d", code, strobed_code);
            end
            $fdisplay(calibration_file, "%0d %.6f", strobed_code, 1.0e3 * (outp - outn));
            @(posedge clk) reset_tac <= 1'b1;
            @(posedge clk) reset_tac <= 1'b0;
        end
        $fclose(calibration_file);
        cal = 1'b0;
        await_ready(seen);
        $display("calibration_codes = %0d", CODES);

        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
