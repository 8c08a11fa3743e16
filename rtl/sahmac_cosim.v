// ngspice d_cosim view of the sequencer: one input and one output vector, inputs inverted by the kit cells
`timescale 1ns/1ps

module sahmac_cosim (
    input  wire [9:0]  din,
    output wire [17:0] dout
);

    wire [9:0] pins = ~din;

    sahmac_sequencer sequencer (
        .clk        (pins[9]),
        .rst_n      (pins[8]),
        .pd         (pins[7]),
        .clear      (pins[6]),
        .t1         (pins[5]),
        .t2         (pins[4]),
        .ring       (pins[3]),
        .m_out      (pins[2]),
        .x_full     (pins[1]),
        .y_full     (pins[0]),
        .busy       (dout[17]),
        .code       (dout[16:14]),
        .overflow   (dout[13]),
        .write_open (dout[12]),
        .ring_run   (dout[11]),
        .lap        (dout[10]),
        .lap_req    (dout[9]),
        .m_flush    (dout[8]),
        .x_wr_m     (dout[7]),
        .x_wr_y     (dout[6]),
        .x_trig     (dout[5]),
        .x_flush    (dout[4]),
        .y_wr_x     (dout[3]),
        .y_trig     (dout[2]),
        .y_flush    (dout[1]),
        .out_gate   (dout[0])
    );

endmodule
