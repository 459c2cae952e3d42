// -----------------------------------------------------------------------------
// leons_cosim.sv  vector wrapper of the logic for d_cosim
// -----------------------------------------------------------------------------
// vlnggen lists ports in its own order, so the logic is seen through one input
// and one output vector. d_cosim maps its port lists onto each vector from the
// most significant bit down, in the order of the concatenations below.
module leons_cosim (
    input  logic [4:0]  inputs,
    output logic [19:0] outputs
);

    logic       trkt;
    logic [5:0] dac;
    logic       cen;
    logic       s1;
    logic       s2;
    logic       share_req;
    logic       rst_int;
    logic [5:0] dout;
    logic       flag;
    logic       drdy;

    leons_logic sequencer (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .cmp_out   (inputs[2]),
        .cmp_rdy   (inputs[1]),
        .share_ack (inputs[0]),
        .trkt      (trkt),
        .dac       (dac),
        .cen       (cen),
        .s1        (s1),
        .s2        (s2),
        .share_req (share_req),
        .rst_int   (rst_int),
        .dout      (dout),
        .flag      (flag),
        .drdy      (drdy)
    );

    assign outputs = {trkt, dac, cen, s1, s2, share_req, rst_int, dout, flag, drdy};

endmodule
