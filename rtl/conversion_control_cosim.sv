// One input and one output vector around conversion_control for ngspice d_cosim.
`timescale 1ns / 1ps

module conversion_control_cosim (
    input  logic [6:0]  in,
    output logic [13:0] out
);

    logic [6:0] d;
    logic       evt, cng, ud, search;
    logic [2:0] delta;

    conversion_control control (
        .clk    (in[5]),
        .rst_n  (in[6]),
        .rdy    (in[4]),
        .q      (in[3:0]),
        .d      (d),
        .evt    (evt),
        .cng    (cng),
        .ud     (ud),
        .delta  (delta),
        .search (search)
    );

    assign out = {search, delta, ud, cng, evt, d};

endmodule
