// Behavioural stand-ins of the analog blocks for the sequencer testbench
`timescale 1ns/1ps

// A time register's line as a shift register of STEP-wide cells. It shifts D in while E is high,
// and far is the last cell. Loss of bias leaves an arbitrary pattern, so scramble loads one from
// a fixed seed.
module time_line #(
    parameter int  CELLS = 6400,
    parameter real STEP  = 0.02,
    parameter int  SEED  = 1
) (
    input  logic d,
    input  logic e,
    input  logic scramble,
    output logic far
);

    logic [CELLS-1:0] cells;
    int               seed = SEED;

    assign far = cells[CELLS-1];

    task load_pattern();
        for (int i = 0; i < CELLS; i++)
            cells[i] = $random(seed);
    endtask

    initial load_pattern();

    always @(posedge scramble)
        load_pattern();

    // The first cell keeps the time it has already run, so a write that ends inside a cell is
    // not rounded down to whole cells and the error does not grow from lap to lap.
    real progress = 0.0;
    real began;

    always begin
        wait (e === 1'b1);
        began = $realtime;
        fork
            #(STEP - progress);
            wait (e !== 1'b1);
        join_any
        disable fork;
        progress = progress + ($realtime - began);
        if (progress > STEP - 0.0005) begin
            cells    = {cells[CELLS-2:0], d === 1'b1};
            progress = 0.0;
        end
    end

    // Width of a single band of ones anywhere in the line, 0 for an empty line, or -1 when the
    // line holds anything else.
    function real band_time();
        int  ones, first;
        bit  broken;
        ones   = 0;
        first  = -1;
        broken = 1'b0;
        for (int i = 0; i < CELLS; i++)
            if (cells[i] !== 1'b0) begin
                if (first < 0)
                    first = i;
                else if (i != first + ones)
                    broken = 1'b1;
                ones++;
            end
        band_time = broken ? -1.0 : ones * STEP;
    endfunction

    // Stored time of a single edge that entered at the start of the line, or -1 when the line
    // holds anything else.
    function real stored_time();
        real width;
        width = band_time();
        stored_time = (width > 0.0 && cells[0] === 1'b0) ? -1.0 : width;
    endfunction

endmodule

// gated ring
module ring_standin #(
    parameter real FIRST_EDGE = 0.66,
    parameter real PERIOD     = 5.82
) (
    input  logic enable,
    output logic ring
);

    initial ring = 1'b0;

    always @(posedge enable) begin : oscillate
        #(FIRST_EDGE);
        forever begin
            ring = 1'b1;
            #(PERIOD / 2.0);
            ring = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    always @(negedge enable) begin
        disable oscillate;
        ring = 1'b0;
    end

endmodule

// Multiplicand register, gate for gate as in multiplicand_register.spice. The enable is slower
// than the data select, as D is taken after the E driver in the block.
module multiplicand_standin #(
    parameter real FULL_SCALE   = 21.5,
    parameter real STEP         = 0.02,
    parameter real GATE_DELAY   = 0.1,
    parameter real ENABLE_DELAY = 0.13
) (
    input  logic t1,
    input  logic write_open,
    input  logic lap,
    input  logic lap_req,
    input  logic flush,
    input  logic scramble,
    output logic out
);

    logic enable, data, far;

    assign #(ENABLE_DELAY) enable = write_open || out || lap_req || flush;
    assign #(GATE_DELAY)   data   = (lap && out) || (write_open && t1);

    time_line #(.CELLS(int'(FULL_SCALE / STEP)), .STEP(STEP), .SEED(11)) line (
        .d(data), .e(enable), .scramble(scramble), .far(far)
    );

    assign #(GATE_DELAY) out = far;

endmodule

// Accumulator register, gate for gate as in accumulator_register.spice
module accumulator_standin #(
    parameter real FULL_SCALE   = 128.0,
    parameter real STEP         = 0.02,
    parameter real GATE_DELAY   = 0.1,
    parameter real ENABLE_DELAY = 0.13,
    parameter int  SEED         = 21
) (
    input  logic wr_a,
    input  logic wr_a_en,
    input  logic wr_b,
    input  logic wr_b_en,
    input  logic trig,
    input  logic flush,
    input  logic scramble,
    output logic read,
    output logic full
);

    logic write, enable, flush_held, data, far;

    assign write = (wr_a && wr_a_en) || (wr_b && wr_b_en);
    assign #(ENABLE_DELAY) enable = write || trig || flush;

    // data latch
    initial flush_held = 1'b1;

    always @(flush or enable)
        if (flush)
            flush_held = 1'b1;
        else if (!enable)
            flush_held = 1'b0;

    assign #(GATE_DELAY) data = !flush_held;

    time_line #(.CELLS(int'(FULL_SCALE / STEP)), .STEP(STEP), .SEED(SEED)) line (
        .d(data), .e(enable), .scramble(scramble), .far(far)
    );

    // full flag and read gate
    assign #(GATE_DELAY) full = far;
    assign #(GATE_DELAY) read = trig && !full;

endmodule
