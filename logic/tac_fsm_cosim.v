// tac_fsm with vector ports for d_cosim
`timescale 1ns/1ps

module tac_fsm_cosim (
    input  [6:0] in,
    output [6:0] out
);

    wire pd, clr;

    // unpack in the order the decks list the bridge nodes
    tac_fsm fsm (
        .clk       (in[6]),
        .rst_n     (in[5]),
        .en        (in[4]),
        .reset_tac (in[3]),
        .started   (in[2]),
        .stopped   (in[1]),
        .ovr       (in[0]),
        .arm       (out[6]),
        .clr       (clr),
        .pd        (pd),
        .boost     (out[3]),
        .strobe    (out[2]),
        .ready     (out[1]),
        .overrange (out[0])
    );

    // send clr and pd inverted; the deck's bridge inverts them back
    // d_cosim outputs read zero at the DC operating point, so the macro then sits cleared and powered
    // down, as it does under rst_n.
    assign out[5] = ~clr;
    assign out[4] = ~pd;

endmodule
