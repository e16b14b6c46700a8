// ginger-ramp phase controller

module tac_fsm #(
    parameter int WAKE_CLOCKS        = 160,
    parameter int BOOST_CLOCKS       = 80,
    parameter int TIMEOUT_CLOCKS     = 12,
    parameter int STROBE_CLOCKS      = 4,
    parameter int RESET_CLOCKS       = 10,
    parameter int ABORT_RESET_CLOCKS = 30,
    parameter int CAL_ENTRY_CLOCKS   = 3,
    parameter int CAL_SETTLE_CLOCKS  = 120,
    parameter int CAL_STEP_CLOCKS    = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       reset_tac,
    input  logic       dith_en,
    input  logic       cal,
    input  logic       started,
    input  logic       stopped,
    input  logic       ovr,
    output logic       arm,
    output logic       clr,
    output logic       pd,
    output logic       boost,
    output logic       strobe,
    output logic       ready,
    output logic       overrange,
    output logic [7:0] dither,
    output logic [6:0] dac_therm,
    output logic [4:0] dac_bin,
    output logic       shift_off
);

    typedef enum logic [3:0] {
        OFF        = 4'd0,
        WAKE       = 4'd1,
        IDLE       = 4'd2,
        CONVERSION = 4'd3,
        HOLD       = 4'd4,
        RESET      = 4'd5,
        CAL_SETTLE = 4'd6,
        CAL_STEP   = 4'd7,
        CAL_DONE   = 4'd8,
        CAL_EXIT   = 4'd9,
        CAL_ENTRY  = 4'd10
    } state_t;

    // count wide enough for the longest phase
    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int COUNT_TOP = larger(larger(larger(WAKE_CLOCKS, BOOST_CLOCKS), larger(RESET_CLOCKS, ABORT_RESET_CLOCKS)),
                                      larger(larger(TIMEOUT_CLOCKS, STROBE_CLOCKS + 1),
                                             larger(larger(CAL_SETTLE_CLOCKS, CAL_ENTRY_CLOCKS),
                                                    CAL_STEP_CLOCKS + 1)));
    localparam int COUNT_BITS = $clog2(COUNT_TOP + 1);
    typedef logic [COUNT_BITS-1:0] count_t;

    localparam logic [7:0] MID_SCALE = 8'd128;
    localparam logic [7:0] LAST_CODE = 8'd255;

    state_t     state, state_next;
    count_t     count, count_next;
    logic [1:0] started_sync, stopped_sync, ovr_sync;
    logic       started_seen, stopped_seen, ovr_seen;
    logic       abort, aborted;
    count_t     reset_last;
    logic       powered, released;
    logic       calibrating, cal_advance;
    logic [7:0] dither_code, cal_code, dac_code;

    // synchronise the 3.3 V latch flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started_sync <= '0;
            stopped_sync <= '0;
            ovr_sync     <= '0;
        end else begin
            started_sync <= {started_sync[0], started};
            stopped_sync <= {stopped_sync[0], stopped};
            ovr_sync     <= {ovr_sync[0], ovr};
        end
    end

    assign started_seen = started_sync[1];
    assign stopped_seen = stopped_sync[1];
    assign ovr_seen     = ovr_sync[1];

    // an over-range or a missing stop aborts the conversion
    assign abort = (state == CONVERSION && (ovr_seen || count == count_t'(TIMEOUT_CLOCKS - 1)))
                || (state == HOLD && !strobe && ovr_seen);

    // An over-range drives intp past the integrator's linear range, and the bias lines of its OTAs
    // and of the replica currents need about 150 ns to recover within 0.2 mV, so RESET lasts longer
    // after an abort.
    assign reset_last = aborted ? count_t'(ABORT_RESET_CLOCKS - 1) : count_t'(RESET_CLOCKS - 1);

    // the ADC has taken one calibration code
    assign cal_advance = (state == CAL_STEP) && strobe && reset_tac;

    // next state
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;

        case (state)
            OFF: begin
                count_next = '0;
                if (en) state_next = WAKE;
            end

            WAKE: begin
                if (count == count_t'(WAKE_CLOCKS - 1)) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            end

            // A start already taken goes first. Before arm has risen no start can be pending, so cal
            // enters calibration at once. Once armed, cal drops arm and waits in CAL_ENTRY, because a start
            // that the latch took just before arm fell is still in the synchroniser.
            IDLE: begin
                count_next = '0;
                if (arm && started_seen) state_next = CONVERSION;
                else if (cal && arm) state_next = CAL_ENTRY;
                else if (cal) state_next = CAL_SETTLE;
            end

            // convert a start that arrives in time, otherwise calibrate, or return if cal has fallen
            CAL_ENTRY: begin
                if (started_seen) begin
                    state_next = CONVERSION;
                    count_next = '0;
                end else if (count == count_t'(CAL_ENTRY_CLOCKS - 1)) begin
                    if (cal) state_next = CAL_SETTLE;
                    else state_next = IDLE;
                    count_next = '0;
                end
            end

            CONVERSION: begin
                if (abort) begin
                    state_next = RESET;
                    count_next = '0;
                end else if (stopped_seen) begin
                    state_next = HOLD;
                    count_next = '0;
                end
            end

            HOLD: begin
                if (count == count_t'(STROBE_CLOCKS)) count_next = count;
                if (abort || (strobe && reset_tac)) begin
                    state_next = RESET;
                    count_next = '0;
                end
            end

            RESET: begin
                if (count == reset_last) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            end

            CAL_SETTLE: begin
                if (!cal) begin
                    state_next = CAL_EXIT;
                    count_next = '0;
                end else if (count == count_t'(CAL_SETTLE_CLOCKS - 1)) begin
                    state_next = CAL_STEP;
                    count_next = '0;
                end
            end

            CAL_STEP: begin
                if (count == count_t'(CAL_STEP_CLOCKS)) count_next = count;
                if (!cal) begin
                    state_next = CAL_EXIT;
                    count_next = '0;
                end else if (cal_advance) begin
                    if (cal_code == LAST_CODE) state_next = CAL_DONE;
                    count_next = '0;
                end
            end

            CAL_DONE: begin
                count_next = '0;
                if (!cal) state_next = CAL_EXIT;
            end

            CAL_EXIT: begin
                if (count == count_t'(CAL_SETTLE_CLOCKS - 1)) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            end

            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase

        if (!en) begin
            state_next = OFF;
            count_next = '0;
        end
    end

    assign calibrating = (state_next == CAL_SETTLE) || (state_next == CAL_STEP) || (state_next == CAL_DONE);

    // state and registered outputs
    // ready follows arm by one clock and falls with it, because a start less than about 1 ns after
    // arm rises can be missed or converted late by the start latch.
    // IDLE keeps clr high while cal is high, to avoid a one-clock release of the integrators on the
    // way into calibration, and arm then waits for clr to fall. CAL_ENTRY keeps the integrators
    // released, so that a start taken before arm fell still converts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= OFF;
            count     <= '0;
            arm       <= 1'b0;
            ready     <= 1'b0;
            aborted   <= 1'b0;
            released  <= 1'b0;
            powered   <= 1'b0;
            boost     <= 1'b0;
            strobe    <= 1'b0;
            overrange <= 1'b0;
            shift_off <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            powered   <= (state_next != OFF);
            released  <= (state_next == IDLE && !cal) || (state_next == CAL_ENTRY) || (state_next == CONVERSION)
                      || (state_next == HOLD);
            boost     <= (state_next == WAKE) && (count_next < count_t'(BOOST_CLOCKS));
            arm       <= (state_next == IDLE) && released;
            ready     <= (state_next == IDLE) && (state == IDLE) && arm;
            strobe    <= ((state_next == HOLD) && (count_next == count_t'(STROBE_CLOCKS)))
                      || ((state_next == CAL_STEP) && (count_next == count_t'(CAL_STEP_CLOCKS)));
            overrange <= abort && en;
            aborted   <= (state_next == RESET) && (abort || (state == RESET && aborted));
            shift_off <= calibrating;
        end
    end

    // Step the dither code once per conversion, on the first clock of RESET while clr is high.
    // The code follows an 8-bit maximal-length LFSR with the zero state inserted, so every code comes
    // once in 256 conversions. The new bit enters at the top, so a short run of conversions of one
    // interval spreads over the whole dither range, where a count would step through adjacent codes
    // a quarter of an ADC LSB apart.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither_code <= MID_SCALE;
        end else if (state == RESET && count == '0) begin
            if (dith_en)
                dither_code <= {dither_code[0] ^ dither_code[2] ^ dither_code[3] ^ dither_code[4]
                                    ^ (dither_code[7:1] == 7'd0),
                                dither_code[7:1]};
            else
                dither_code <= MID_SCALE;
        end
    end

    // step the calibration code from 0 to 255, one code for each strobe taken
    // The code clears on the registered shift_off, not on the next state, to keep reset_tac's path short.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cal_code <= '0;
        else if (!shift_off) cal_code <= '0;
        else if (cal_advance && cal_code != LAST_CODE) cal_code <= cal_code + 1'b1;
    end

    // code on the DAC, split into thermometer MSBs and binary LSBs
    assign dac_code  = shift_off ? cal_code : dither_code;
    assign dither    = dac_code;
    assign dac_bin   = dac_code[4:0];
    assign dac_therm = {dac_code[7:5] > 3'd6, dac_code[7:5] > 3'd5, dac_code[7:5] > 3'd4, dac_code[7:5] > 3'd3,
                        dac_code[7:5] > 3'd2, dac_code[7:5] > 3'd1, dac_code[7:5] > 3'd0};

    // pd and clr come from registers that reset to zero, so they start asserted
    assign pd    = !powered;
    assign clr   = !released;

endmodule
