// ginger-ramp phase controller

module tac_fsm #(
    parameter int WAKE_CLOCKS        = 160,
    parameter int BOOST_CLOCKS       = 80,
    parameter int TIMEOUT_CLOCKS     = 12,
    parameter int STROBE_CLOCKS      = 4,
    parameter int RESET_CLOCKS       = 10,
    parameter int ABORT_RESET_CLOCKS = 30
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic reset_tac,
    input  logic started,
    input  logic stopped,
    input  logic ovr,
    output logic arm,
    output logic clr,
    output logic pd,
    output logic boost,
    output logic strobe,
    output logic ready,
    output logic overrange
);

    typedef enum logic [2:0] {
        OFF        = 3'd0,
        WAKE       = 3'd1,
        IDLE       = 3'd2,
        CONVERSION = 3'd3,
        HOLD       = 3'd4,
        RESET      = 3'd5
    } state_t;

    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic [1:0] started_sync, stopped_sync, ovr_sync;
    logic       started_seen, stopped_seen, ovr_seen;
    logic       abort, aborted;
    logic [7:0] reset_last;
    logic       powered, released;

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
    assign abort = (state == CONVERSION && (ovr_seen || count == 8'(TIMEOUT_CLOCKS - 1)))
                || (state == HOLD && !strobe && ovr_seen);

    // An over-range drives intp past the integrator's linear range, and the bias lines of its OTAs
    // and of the replica currents need about 150 ns to recover within 0.2 mV, so RESET lasts longer
    // after an abort.
    assign reset_last = aborted ? 8'(ABORT_RESET_CLOCKS - 1) : 8'(RESET_CLOCKS - 1);

    // next state
    always_comb begin
        state_next = state;
        count_next = count + 8'd1;

        case (state)
            OFF: begin
                count_next = '0;
                if (en) state_next = WAKE;
            end

            WAKE: begin
                if (count == 8'(WAKE_CLOCKS - 1)) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            end

            IDLE: begin
                count_next = '0;
                if (arm && started_seen) begin
                    state_next = CONVERSION;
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
                if (count == 8'(STROBE_CLOCKS)) count_next = count;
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

    // state and registered outputs
    // ready follows arm by one clock and falls with it, because a start less than about 1 ns after
    // arm rises can be missed or converted late by the start latch.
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
        end else begin
            state     <= state_next;
            count     <= count_next;
            powered   <= (state_next != OFF);
            released  <= (state_next == IDLE) || (state_next == CONVERSION) || (state_next == HOLD);
            boost     <= (state_next == WAKE) && (count_next < 8'(BOOST_CLOCKS));
            arm       <= (state_next == IDLE) && (state == IDLE);
            ready     <= (state_next == IDLE) && (state == IDLE) && arm;
            strobe    <= (state_next == HOLD) && (count_next == 8'(STROBE_CLOCKS));
            overrange <= abort && en;
            aborted   <= (state_next == RESET) && (abort || (state == RESET && aborted));
        end
    end

    // pd and clr come from registers that reset to zero, so they start asserted
    assign pd    = !powered;
    assign clr   = !released;

endmodule
