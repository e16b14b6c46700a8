// ginger-ramp real-number model
`timescale 1ns/1ps

module tac_model #(
    // transfer: held = pedestal + gain * interval + bow, with the bow zero at 0 and 20 ns
    parameter real gain_mv_per_ns       = 60.0,
    parameter real pedestal_mv          = -590.0,
    parameter real inl_bow_mv           = 0.0,
    parameter real jitter_ps            = 0.0,

    // over-range: intp ramps from its reset level until it crosses the comparator threshold
    parameter real ramp_mv_per_ns       = 30.0,
    parameter real trip_threshold_mv    = 720.0,
    parameter real trip_delay_ns        = 1.0,
    parameter real forced_stop_delay_ns = 1.0,

    // capture latches and their level shifters
    parameter real arm_setup_ns         = 1.0,
    parameter real shortest_interval_ns = 0.5,
    parameter real flag_delay_ns        = 0.5,

    // reset and wake-up
    parameter real reset_tau_ns         = 4.0,
    parameter real wake_error_pct       = 0.0,
    parameter real wake_tau_ns          = 100.0,

    // dithering DAC: each code's value from a table of "code value_mv" lines, or the nominal line
    parameter string dac_table          = "",
    parameter real dither_span_mv       = 75.0,
    parameter real dac_tau_ns           = 8.0,

    // calibration: shift_off moves the buffer from the pedestal to cal_centre_mv
    parameter real cal_centre_mv        = 0.0,
    parameter real shift_tau_ns         = 52.0,

    // output refresh while the result moves
    parameter real update_step_ns       = 0.1,
    parameter int  seed                 = 1
) (
    input  real  vdda,
    input  real  vssa,
    input  real  vddd,
    input  real  vssd,
    input  real  start_p,
    input  real  start_n,
    input  real  stop_p,
    input  real  stop_n,
    input  real  iref,
    input  real  vcm,
    output real  outp,
    output real  outn,
    input  logic arm,
    input  logic clr,
    input  logic pd_lv,
    input  logic boost_lv,
    input  logic [6:0] dac_therm,
    input  logic [4:0] dac_bin,
    input  logic shift_off,
    output logic started,
    output logic stopped,
    output logic ovr_lv
);

    localparam real FULL_SCALE_NS   = 20.0;
    localparam real VDDA_MIN_V      = 2.5;
    localparam real VDDD_MIN_V      = 0.6;
    localparam real SETTLED_TAUS    = 12.0;
    localparam int  CODES           = 256;

    logic analog_on, logic_on, powered, clearing;
    logic start_q = 1'b0;
    logic stop_q = 1'b0;
    logic ovr = 1'b0;
    logic table_loaded = 1'b0;
    real  t_powered = 0.0;
    real  t_start = 0.0;
    real  t_stop = 0.0;
    real  t_clear = 0.0;
    real  t_arm = 0.0;
    real  t_shift = 0.0;
    real  t_code = 0.0;
    real  gain_now_mv_per_ns = 0.0;
    real  held_mv = 0.0;
    real  released_mv = 0.0;
    real  level_from_mv = pedestal_mv;
    real  level_to_mv = pedestal_mv;
    real  dither_from_mv = 0.0;
    real  dither_to_mv = 0.0;
    real  diff_mv = 0.0;
    real  start_last_v = 0.0;
    real  stop_last_v = 0.0;
    real  dither_table_mv [CODES];
    int   code = -1;
    int   code_errors = 0;
    int   noise_seed = seed;
    event disturbed;

    // supplies, enable and clear
    // The level shifters assert pd and clr whenever the logic supply is absent.
    assign analog_on = (vdda - vssa) > VDDA_MIN_V;
    assign logic_on  = (vddd - vssd) > VDDD_MIN_V;
    assign powered   = analog_on && logic_on && (pd_lv === 1'b0);
    assign clearing  = !logic_on || (clr !== 1'b0) || !powered;

    // integrators' share of the result after an interval, with the bow zero at 0 and 20 ns
    function automatic real integrated_mv(input real interval_ns);
        real share;
        share = interval_ns / FULL_SCALE_NS;
        return gain_now_mv_per_ns * interval_ns + 4.0 * inl_bow_mv * share * (1.0 - share);
    endfunction

    // gain error of the bias lines after power-up, an exponential settling
    function automatic real wake_gain_mv_per_ns(input real since_power_ns);
        return gain_mv_per_ns * (1.0 + 0.01 * wake_error_pct * $exp(-since_power_ns / wake_tau_ns));
    endfunction

    // timing noise of one conversion, seeded
    function automatic real jitter_ns();
        return 1.0e-3 * jitter_ps * $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    endfunction

    // first order settling from one level to the next
    function automatic real settled_mv(input real from_mv, input real to_mv, input real since_ns, input real tau_ns);
        return to_mv + (from_mv - to_mv) * $exp(-since_ns / tau_ns);
    endfunction

    // buffer level: the pedestal with the fixed shift, cal_centre_mv with shift_off
    function automatic real level_mv();
        return settled_mv(level_from_mv, level_to_mv, $realtime - t_shift, shift_tau_ns);
    endfunction

    // dither of the code on the DAC lines
    function automatic real dither_mv();
        return settled_mv(dither_from_mv, dither_to_mv, $realtime - t_code, dac_tau_ns);
    endfunction

    // integrators: the ramp while converting, the held value, or the decay on clr
    function automatic real integrators_mv();
        if (start_q && !stop_q) return integrated_mv($realtime - t_start);
        if (start_q) return held_mv;
        return released_mv * $exp(-($realtime - t_clear) / reset_tau_ns);
    endfunction

    // result at the buffer output
    function automatic real result_mv();
        return level_mv() + integrators_mv() + dither_mv();
    endfunction

    // blank and comment lines of the table
    function automatic bit blank_or_comment(input string line);
        for (int index = 0; index < line.len(); index++) begin
            if (line[index] == "#") return 1'b1;
            if (line[index] != " " && line[index] != "\t" && line[index] != "\r" && line[index] != "\n") return 1'b0;
        end
        return 1'b1;
    endfunction

    // load each code's dither, from the table or the nominal line
    initial begin : load_table
        int    file, line_number, entry, read;
        real   value_mv;
        string line, extra;
        bit    given [CODES];

        if (dac_table == "") begin
            for (entry = 0; entry < CODES; entry++)
                dither_table_mv[entry] = ($itor(entry) - 0.5 * (CODES - 1)) * dither_span_mv / (CODES - 1);
        end else begin
            file = $fopen(dac_table, "r");
            if (file == 0) $fatal(1, "tac_model: cannot open the DAC table %s", dac_table);
            for (entry = 0; entry < CODES; entry++) given[entry] = 1'b0;
            line_number = 0;
            while ($fgets(line, file) > 0) begin
                line_number++;
                if (!blank_or_comment(line)) begin
                    read = $sscanf(line, "%d %f %s", entry, value_mv, extra);
                    if (read != 2 || entry < 0 || entry >= CODES)
                        $fatal(1, "tac_model: %s line %0d is not \"code value_mv\": %s", dac_table, line_number, line);
                    if (given[entry])
                        $fatal(1, "tac_model: %s line %0d gives code %0d again", dac_table, line_number, entry);
                    given[entry] = 1'b1;
                    dither_table_mv[entry] = value_mv;
                end
            end
            $fclose(file);
            for (entry = 0; entry < CODES; entry++)
                if (!given[entry]) $fatal(1, "tac_model: %s gives no value for code %0d", dac_table, entry);
        end
        table_loaded = 1'b1;
    end

    // decode the DAC lines, which must be a thermometer code over the binary LSBs
    function automatic int decoded_code(input logic [6:0] therm, input logic [4:0] bin);
        if ($isunknown(bin)) return -1;
        for (int units = 0; units <= 7; units++)
            if (therm === 7'((1 << units) - 1)) return 32 * units + int'(bin);
        return -1;
    endfunction

    always @(dac_therm or dac_bin or powered or table_loaded) begin
        if (table_loaded) begin
            code = decoded_code(dac_therm, dac_bin);
            if (code < 0) begin
                if (powered) begin
                    code_errors++;
                    $error("tac_model: DAC lines therm %b bin %b are no thermometer and binary code", dac_therm, dac_bin);
                end
            end else if (dither_to_mv != dither_table_mv[code]) begin
                dither_from_mv = dither_mv();
                dither_to_mv = dither_table_mv[code];
                t_code = $realtime;
                -> disturbed;
            end
        end
    end

    // shift_off removes the buffer's fixed shift
    always @(shift_off) begin
        level_from_mv = level_mv();
        level_to_mv = (shift_off === 1'b1) ? cal_centre_mv : pedestal_mv;
        t_shift = $realtime;
        -> disturbed;
    end

    always @(posedge powered) t_powered = $realtime;

    always @(posedge arm) t_arm = $realtime;

    // clear dominates set in both latches, and the integrators return to baseline
    always @(posedge clearing) begin
        released_mv = integrators_mv();
        t_clear = $realtime;
        start_q = 1'b0;
        stop_q = 1'b0;
        ovr = 1'b0;
    end

    // start latch: D is arm or its own output, so a second start leaves it set
    // arm reaches D through a level shifter, so a start less than arm_setup_ns after arm rises is missed.
    always @(start_p or start_n) begin
        if (start_p - start_n > 0.0 && start_last_v <= 0.0 && !clearing && !start_q
                && arm === 1'b1 && $realtime - t_arm >= arm_setup_ns) begin
            start_q = 1'b1;
            t_start = $realtime;
            gain_now_mv_per_ns = wake_gain_mv_per_ns(t_start - t_powered);
        end
        start_last_v = start_p - start_n;
    end

    // stop latch: D is the start latch, which needs the shortest interval to rise
    always @(stop_p or stop_n) begin
        if (stop_p - stop_n > 0.0 && stop_last_v <= 0.0 && !clearing && !stop_q
                && start_q && $realtime - t_start >= shortest_interval_ns)
            capture($realtime);
        stop_last_v = stop_p - stop_n;
    end

    task automatic capture(input real at_ns);
        stop_q = 1'b1;
        t_stop = at_ns;
        held_mv = integrated_mv(t_stop - t_start + jitter_ns());
    endtask

    // comparator trip and the forced stop that follows it, both cancelled by a clear
    always @(posedge start_q) begin : trip_watch
        #(trip_threshold_mv / ramp_mv_per_ns + trip_delay_ns);
        if (start_q && !stop_q) begin
            ovr = 1'b1;
            #(forced_stop_delay_ns);
            if (start_q && !stop_q) capture($realtime);
        end
    end

    always @(posedge clearing) disable trip_watch;

    function automatic logic moving();
        return powered && ((start_q && !stop_q)
            || (!start_q && $realtime - t_clear < SETTLED_TAUS * reset_tau_ns)
            || $realtime - t_shift < SETTLED_TAUS * shift_tau_ns
            || $realtime - t_code < SETTLED_TAUS * dac_tau_ns);
    endfunction

    task automatic refresh();
        diff_mv = result_mv();
        if (powered) begin
            outp = vcm + 0.5e-3 * diff_mv;
            outn = vcm - 0.5e-3 * diff_mv;
        end else begin
            outp = 0.0;
            outn = 0.0;
        end
    endtask

    // refresh on every change of state, and in steps while the result moves
    always @(powered or start_q or stop_q or clearing or vcm or disturbed) refresh();

    always begin
        @(start_q or stop_q or clearing or powered or disturbed);
        #0;
        while (moving()) begin
            #(update_step_ns);
            refresh();
        end
    end

    // flags to the state machine through the level shifters
    assign #(flag_delay_ns) started = logic_on && start_q;
    assign #(flag_delay_ns) stopped = logic_on && stop_q;
    assign #(flag_delay_ns) ovr_lv  = logic_on && ovr;

endmodule
