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
    output logic started,
    output logic stopped,
    output logic ovr_lv
);

    localparam real FULL_SCALE_NS   = 20.0;
    localparam real VDDA_MIN_V      = 2.5;
    localparam real VDDD_MIN_V      = 0.6;
    localparam real SETTLED_TAUS    = 12.0;

    logic analog_on, logic_on, powered, clearing;
    logic start_q = 1'b0;
    logic stop_q = 1'b0;
    logic ovr = 1'b0;
    real  t_powered = 0.0;
    real  t_start = 0.0;
    real  t_stop = 0.0;
    real  t_clear = 0.0;
    real  t_arm = 0.0;
    real  gain_now_mv_per_ns = 0.0;
    real  held_mv = 0.0;
    real  released_mv = 0.0;
    real  diff_mv = 0.0;
    real  start_last_v = 0.0;
    real  stop_last_v = 0.0;
    int   noise_seed = seed;

    // supplies, enable and clear
    // The level shifters assert pd and clr whenever the logic supply is absent.
    assign analog_on = (vdda - vssa) > VDDA_MIN_V;
    assign logic_on  = (vddd - vssd) > VDDD_MIN_V;
    assign powered   = analog_on && logic_on && (pd_lv === 1'b0);
    assign clearing  = !logic_on || (clr !== 1'b0) || !powered;

    // transfer of an interval to the differential result
    function automatic real transfer_mv(input real interval_ns);
        real share;
        share = interval_ns / FULL_SCALE_NS;
        return pedestal_mv + gain_now_mv_per_ns * interval_ns + 4.0 * inl_bow_mv * share * (1.0 - share);
    endfunction

    // gain error of the bias lines after power-up, an exponential settling
    function automatic real wake_gain_mv_per_ns(input real since_power_ns);
        return gain_mv_per_ns * (1.0 + 0.01 * wake_error_pct * $exp(-since_power_ns / wake_tau_ns));
    endfunction

    // timing noise of one conversion, seeded
    function automatic real jitter_ns();
        return 1.0e-3 * jitter_ps * $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    endfunction

    always @(posedge powered) t_powered = $realtime;

    always @(posedge arm) t_arm = $realtime;

    // clear dominates set in both latches, and the integrators return to baseline
    always @(posedge clearing) begin
        released_mv = diff_mv;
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
        held_mv = transfer_mv(t_stop - t_start + jitter_ns());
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

    // result at the buffer output
    function automatic real result_mv();
        if (start_q && !stop_q) return transfer_mv($realtime - t_start);
        if (start_q) return held_mv;
        return pedestal_mv + (released_mv - pedestal_mv) * $exp(-($realtime - t_clear) / reset_tau_ns);
    endfunction

    function automatic logic moving();
        return powered && ((start_q && !stop_q)
            || (!start_q && $realtime - t_clear < SETTLED_TAUS * reset_tau_ns));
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
    always @(powered or start_q or stop_q or clearing or vcm) refresh();

    always begin
        @(start_q or stop_q or clearing or powered);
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
