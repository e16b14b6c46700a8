// tac_fsm with vector ports for d_cosim
`timescale 1ns/1ps

// d_cosim takes the first node of each bracket as the top bit, so the decks list
//   inputs:  clk rst_n en reset_tac started stopped ovr dith_en cal
//   outputs: arm clr_n pd_n boost strobe ready overrange shift_off
//            dac_therm[6] .. dac_therm[0] dac_bin[4] .. dac_bin[0] dither[7] .. dither[0]
module tac_fsm_cosim (
    input  [8:0]  in,
    output [27:0] out
);

    wire pd, clr;

    // unpack in the order the decks list the bridge nodes
    tac_fsm fsm (
        .clk       (in[8]),
        .rst_n     (in[7]),
        .en        (in[6]),
        .reset_tac (in[5]),
        .started   (in[4]),
        .stopped   (in[3]),
        .ovr       (in[2]),
        .dith_en   (in[1]),
        .cal       (in[0]),
        .arm       (out[27]),
        .clr       (clr),
        .pd        (pd),
        .boost     (out[24]),
        .strobe    (out[23]),
        .ready     (out[22]),
        .overrange (out[21]),
        .shift_off (out[20]),
        .dac_therm (out[19:13]),
        .dac_bin   (out[12:8]),
        .dither    (out[7:0])
    );

    // send clr and pd inverted; the deck's bridge inverts them back
    // d_cosim outputs read zero at the DC operating point, so the macro then sits cleared and powered
    // down, as it does under rst_n.
    assign out[26] = ~clr;
    assign out[25] = ~pd;

endmodule
