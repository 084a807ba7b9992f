// d_cosim wrapper for vouchop_cal with one input and one output vector

module vouchop_cal_cosim (
    input  wire [3:0] in_bus,
    output wire [10:0] out_bus
);

    wire       cal;
    wire       bal;
    wire       strobe;
    wire [5:0] trim;
    wire       trimh;
    wire       ready;

    // vlnggen reorders the ports of the top module, so every pin travels in these two vectors
    vouchop_cal core (
        .clk    (in_bus[3]),
        .en     (in_bus[2]),
        .pok    (in_bus[1]),
        .cmp    (in_bus[0]),
        .cal    (cal),
        .bal    (bal),
        .strobe (strobe),
        .trim   (trim),
        .trimh  (trimh),
        .ready  (ready)
    );

    assign out_bus = {cal, bal, strobe, trim, trimh, ready};

endmodule
