// Self-checking testbench of sahmac_sequencer around the stand-ins in standins.sv
`timescale 1ns/1ps

module sahmac_sequencer_tb;

    localparam real CLOCK_PERIOD    = 20.0;
    localparam real IN_DELAY        = 0.05;   // kit inverters into the sequencer
    localparam real OUT_DELAY       = 0.1;    // kit buffers out of it
    localparam real RING_FIRST_EDGE = 0.66;
    localparam real RING_PERIOD     = 5.82;
    localparam real MULT_FULL_SCALE = 21.5;
    localparam real ACC_FULL_SCALE  = 128.0;
    localparam real STEP            = 0.05;
    localparam real TOLERANCE       = 0.2;
    localparam int  OP_CLOCKS       = 200;
    localparam int  RESET_CLOCKS    = 40;
    localparam int  CLOCK_LIMIT     = 10000;

    // step sequences in the labels of step_label
    string normal_steps  = "laps x_read x_flush rest y_read y_flush rest";
    string cleared_steps = "x_flush laps x_read x_flush rest y_read y_flush rest";
    string no_lap_steps  = "x_write x_read x_flush rest y_read y_flush rest";
    string flushed_steps = "flush_all rest";

    // host pins
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic pd    = 1'b0;
    logic clear = 1'b0;
    logic t1    = 1'b0;
    logic t2    = 1'b0;

    // analog side
    logic ring, ring_enable, m_out, x_read, x_full, y_read, y_full, out;

    // sequencer pins
    logic seq_clk, seq_rst_n, seq_pd, seq_clear, seq_t1, seq_t2;
    logic seq_ring, seq_m_out, seq_x_full, seq_y_full;

    logic       s_busy, s_overflow, s_write_open, s_ring_run, s_lap, s_lap_req, s_m_flush;
    logic       s_x_wr_m, s_x_wr_y, s_x_trig, s_x_flush, s_y_wr_x, s_y_trig, s_y_flush, s_out_gate;
    logic [2:0] s_code;

    logic       busy, overflow, write_open, ring_run, lap, lap_req, m_flush;
    logic       x_wr_m, x_wr_y, x_trig, x_flush, y_wr_x, y_trig, y_flush, out_gate;
    logic [2:0] code;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // logic boundary
    assign #(IN_DELAY) seq_clk    = clk;
    assign #(IN_DELAY) seq_rst_n  = rst_n;
    assign #(IN_DELAY) seq_pd     = pd;
    assign #(IN_DELAY) seq_clear  = clear;
    assign #(IN_DELAY) seq_t1     = t1;
    assign #(IN_DELAY) seq_t2     = t2;
    assign #(IN_DELAY) seq_ring   = ring;
    assign #(IN_DELAY) seq_m_out  = m_out;
    assign #(IN_DELAY) seq_x_full = x_full;
    assign #(IN_DELAY) seq_y_full = y_full;

    assign #(OUT_DELAY) busy       = s_busy;
    assign #(OUT_DELAY) code       = s_code;
    assign #(OUT_DELAY) overflow   = s_overflow;
    assign #(OUT_DELAY) write_open = s_write_open;
    assign #(OUT_DELAY) ring_run   = s_ring_run;
    assign #(OUT_DELAY) lap        = s_lap;
    assign #(OUT_DELAY) lap_req    = s_lap_req;
    assign #(OUT_DELAY) m_flush    = s_m_flush;
    assign #(OUT_DELAY) x_wr_m     = s_x_wr_m;
    assign #(OUT_DELAY) x_wr_y     = s_x_wr_y;
    assign #(OUT_DELAY) x_trig     = s_x_trig;
    assign #(OUT_DELAY) x_flush    = s_x_flush;
    assign #(OUT_DELAY) y_wr_x     = s_y_wr_x;
    assign #(OUT_DELAY) y_trig     = s_y_trig;
    assign #(OUT_DELAY) y_flush    = s_y_flush;
    assign #(OUT_DELAY) out_gate   = s_out_gate;

    sahmac_sequencer dut (
        .clk        (seq_clk),
        .rst_n      (seq_rst_n),
        .pd         (seq_pd),
        .clear      (seq_clear),
        .t1         (seq_t1),
        .t2         (seq_t2),
        .ring       (seq_ring),
        .m_out      (seq_m_out),
        .x_full     (seq_x_full),
        .y_full     (seq_y_full),
        .busy       (s_busy),
        .code       (s_code),
        .overflow   (s_overflow),
        .write_open (s_write_open),
        .ring_run   (s_ring_run),
        .lap        (s_lap),
        .lap_req    (s_lap_req),
        .m_flush    (s_m_flush),
        .x_wr_m     (s_x_wr_m),
        .x_wr_y     (s_x_wr_y),
        .x_trig     (s_x_trig),
        .x_flush    (s_x_flush),
        .y_wr_x     (s_y_wr_x),
        .y_trig     (s_y_trig),
        .y_flush    (s_y_flush),
        .out_gate   (s_out_gate)
    );

    // stand-ins
    assign ring_enable = t2 && ring_run;

    ring_standin #(.FIRST_EDGE(RING_FIRST_EDGE), .PERIOD(RING_PERIOD)) ring_block (
        .enable(ring_enable), .ring(ring)
    );

    multiplicand_standin #(.FULL_SCALE(MULT_FULL_SCALE), .STEP(STEP)) mult (
        .t1(t1), .write_open(write_open), .lap(lap), .lap_req(lap_req), .flush(m_flush),
        .scramble(pd), .out(m_out)
    );

    accumulator_standin #(.FULL_SCALE(ACC_FULL_SCALE), .STEP(STEP), .SEED(21)) acc_x (
        .wr_a(m_out), .wr_a_en(x_wr_m), .wr_b(y_read), .wr_b_en(x_wr_y), .trig(x_trig),
        .flush(x_flush), .scramble(pd), .read(x_read), .full(x_full)
    );

    accumulator_standin #(.FULL_SCALE(ACC_FULL_SCALE), .STEP(STEP), .SEED(31)) acc_y (
        .wr_a(x_read), .wr_a_en(y_wr_x), .wr_b(1'b0), .wr_b_en(1'b0), .trig(y_trig),
        .flush(y_flush), .scramble(pd), .read(y_read), .full(y_full)
    );

    assign #(OUT_DELAY) out = y_read && out_gate;

    // case bookkeeping
    int    failures = 0;
    int    case_number = 0;
    string case_name, case_reason, case_note;
    bit    case_failed;
    int    case_extra;

    task fail(input string reason);
        if ($test$plusargs("verbose"))
            $display("  %0.3f ns: %s", $realtime, reason);
        if (!case_failed)
            case_reason = reason;
        else
            case_extra++;
        case_failed = 1'b1;
    endtask

    task begin_case(input string name);
        case_number++;
        case_name   = name;
        case_failed = 1'b0;
        case_reason = "";
        case_note   = "";
        case_extra  = 0;
    endtask

    task end_case();
        if (case_failed) begin
            failures++;
            if (case_extra > 0)
                $display("FAIL %0d %s: %s (and %0d more)", case_number, case_name, case_reason,
                         case_extra);
            else
                $display("FAIL %0d %s: %s", case_number, case_name, case_reason);
        end else
            $display("PASS %0d %s: %s", case_number, case_name, case_note);
    endtask

    task note(input string text);
        if (case_note == "")
            case_note = text;
        else
            case_note = {case_note, ", ", text};
    endtask

    function bit near(input real value, input real expected);
        near = (value > expected - TOLERANCE) && (value < expected + TOLERANCE);
    endfunction

    // clock limit
    int unsigned clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT)
            $fatal(1, "bench stopped at its limit of %0d clocks in case %0d %s", CLOCK_LIMIT,
                   case_number, case_name);
    end

    // unknown outputs
    bit armed = 1'b0;

    wire [17:0] seq_outputs = {s_busy, s_code, s_overflow, s_write_open, s_ring_run, s_lap,
                               s_lap_req, s_m_flush, s_x_wr_m, s_x_wr_y, s_x_trig, s_x_flush,
                               s_y_wr_x, s_y_trig, s_y_flush, s_out_gate};

    always @(seq_outputs)
        if (armed && $isunknown(seq_outputs))
            fail($sformatf("X or Z on the sequencer outputs (%b) at %0.2f ns", seq_outputs,
                           $realtime));

    // op record
    bit    recording = 1'b0;
    int    lap_requests, copies, out_pulses, ring_edges, busy_rises, busy_falls, m_flush_rises;
    int    gclk_edges;
    real   copy_start, copy_shortest, copy_longest, out_start, out_width, t1_start;
    real   busy_fall_time, x_flush_time, x_at_laps, m_at_laps;
    string steps, last_step;

    function string step_label();
        if (x_flush && y_flush)
            return "flush_all";
        if (x_flush)
            return "x_flush";
        if (lap)
            return "laps";
        if (x_wr_m)
            return "x_write";
        if (x_trig)
            return "x_read";
        if (y_trig)
            return "y_read";
        if (y_flush)
            return "y_flush";
        return "rest";
    endfunction

    task start_record();
        recording      = 1'b1;
        lap_requests   = 0;
        copies         = 0;
        out_pulses     = 0;
        ring_edges     = 0;
        busy_rises     = 0;
        busy_falls     = 0;
        m_flush_rises  = 0;
        copy_shortest  = 1.0e9;
        copy_longest   = 0.0;
        out_width      = 0.0;
        busy_fall_time = -1.0;
        x_flush_time   = -1.0;
        x_at_laps      = -2.0;
        m_at_laps      = -2.0;
        steps          = "";
        last_step      = step_label();
    endtask

    always @(posedge lap_req)
        if (recording)
            lap_requests++;

    always @(posedge m_out)
        if (lap === 1'b1)
            copy_start = $realtime;

    always @(negedge m_out)
        if (recording && lap === 1'b1) begin
            copies++;
            if ($realtime - copy_start < copy_shortest)
                copy_shortest = $realtime - copy_start;
            if ($realtime - copy_start > copy_longest)
                copy_longest = $realtime - copy_start;
        end

    always @(posedge x_wr_m)
        if (recording) begin
            x_at_laps = acc_x.line.stored_time();
            m_at_laps = mult.line.band_time();
        end

    always @(posedge out)
        out_start = $realtime;

    always @(posedge t1)
        t1_start = $realtime;

    always @(negedge out)
        if (recording) begin
            out_pulses++;
            out_width = $realtime - out_start;
        end

    always @(posedge ring)
        if (recording)
            ring_edges++;

    always @(posedge busy)
        if (recording && armed)
            busy_rises++;

    always @(negedge busy)
        if (recording && armed) begin
            busy_falls++;
            busy_fall_time = $realtime;
        end

    always @(posedge m_flush)
        if (recording)
            m_flush_rises++;

    always @(posedge x_flush)
        if (recording && x_flush_time < 0.0)
            x_flush_time = $realtime;

    always @(posedge dut.gclk)
        gclk_edges++;

    // gate table
    // Outputs that change on one clock edge can arrive in any order within the time step, so
    // they are read a picosecond later.
    wire [12:0] gates = {write_open, ring_run, lap, lap_req, m_flush, x_wr_m, x_wr_y, x_trig,
                         x_flush, y_wr_x, y_trig, y_flush, out_gate};

    always @(gates) begin
        #0.001;
        record_step();
        if (armed)
            check_gates();
    end

    task record_step();
        string label;

        label = step_label();
        if (recording && label != last_step) begin
            if (steps == "")
                steps = label;
            else
                steps = {steps, " ", label};
            last_step = label;
        end
    endtask

    task check_gates();
        int active;

        active = x_wr_m + x_trig + x_flush + y_trig + y_flush;
        if (x_trig !== y_wr_x || y_trig !== x_wr_y || y_trig !== out_gate)
            fail($sformatf("read gates out of step at %0.2f ns (%b)", $realtime, gates));
        if ((lap && !x_wr_m) || (lap_req && !lap))
            fail($sformatf("lap gates out of step at %0.2f ns (%b)", $realtime, gates));
        if (active > 1 && !(active == 2 && x_flush && y_flush && m_flush))
            fail($sformatf("two steps at once at %0.2f ns (%b)", $realtime, gates));
        if (write_open && active != 0)
            fail($sformatf("write_open during a step at %0.2f ns (%b)", $realtime, gates));
    endtask

    // host actions
    task pulse_t1(input real width);
        t1 = 1'b1;
        #(width);
        t1 = 1'b0;
    endtask

    task pulse_t2(input real width);
        t2 = 1'b1;
        #(width);
        t2 = 1'b0;
    endtask

    // t2 at the centre of the bin that gives this many ring edges
    function real t2_width(input int edges);
        if (edges == 0)
            t2_width = RING_FIRST_EDGE / 2.0;
        else
            t2_width = RING_FIRST_EDGE + (edges - 0.5) * RING_PERIOD;
    endfunction

    task wait_idle(input int limit, output bit ok);
        fork
            wait (busy === 1'b0);
            repeat (limit) @(posedge clk);
        join_any
        disable fork;
        ok = (busy === 1'b0);
        #0.002;
    endtask

    task wait_laps(input int limit, output bit ok);
        fork
            wait (lap === 1'b1);
            repeat (limit) @(posedge clk);
        join_any
        disable fork;
        ok = (lap === 1'b1);
    endtask

    task wait_y_flush_end(input int limit, output bit ok);
        ok = 1'b0;
        fork
            begin
                @(negedge y_flush);
                ok = 1'b1;
            end
            repeat (limit) @(posedge clk);
        join_any
        disable fork;
    endtask

    task run_op(input real t1_ns, input real t2_ns, input bit t2_first, input real gap,
                input bit clear_value, output bit ok);
        start_record();
        clear = clear_value;
        if (t2_first)
            pulse_t2(t2_ns);
        else
            pulse_t1(t1_ns);

        #0.5;
        if (busy !== 1'b1)
            fail($sformatf("busy low after the first pulse at %0.2f ns", $realtime));
        #(gap - 0.5);

        if (t2_first)
            pulse_t1(t1_ns);
        else
            pulse_t2(t2_ns);

        wait_idle(OP_CLOCKS, ok);
        clear = 1'b0;
        if (!ok)
            fail($sformatf("busy still high %0d clocks after the pulses", OP_CLOCKS));
    endtask

    task check_empty(input string what, input bit check_x);
        if (mult.line.band_time() != 0.0)
            fail($sformatf("%s: multiplicand not empty", what));
        if (check_x && acc_x.line.stored_time() != 0.0)
            fail($sformatf("%s: X not empty", what));
        if (acc_y.line.stored_time() != 0.0)
            fail($sformatf("%s: Y not empty", what));
    endtask

    task check_op(input string what, input int edges, input bit overflow_expected,
                  input real t1_ns, input real sum, input string steps_expected);
        int  code_expected;
        real x_stored;

        code_expected = (edges > 4) ? 4 : edges;
        x_stored = acc_x.line.stored_time();

        if (code !== code_expected)
            fail($sformatf("%s: code %0d, expected %0d", what, code, code_expected));
        if (overflow !== overflow_expected)
            fail($sformatf("%s: overflow %b, expected %b", what, overflow, overflow_expected));
        if (ring_edges != edges)
            fail($sformatf("%s: %0d ring edges, expected %0d", what, ring_edges, edges));
        if (steps != steps_expected)
            fail($sformatf("%s: steps '%s', expected '%s'", what, steps, steps_expected));
        if (busy_rises != 1 || busy_falls != 1)
            fail($sformatf("%s: busy rose %0d and fell %0d times", what, busy_rises, busy_falls));
        if (lap_requests != code_expected || copies != code_expected)
            fail($sformatf("%s: %0d lap requests and %0d copies, expected %0d", what,
                           lap_requests, copies, code_expected));
        if (!near(m_at_laps, t1_ns))
            fail($sformatf("%s: multiplicand held %0.2f ns, expected %0.2f ns", what, m_at_laps,
                           t1_ns));
        if (copies > 0 && !(near(copy_shortest, t1_ns) && near(copy_longest, t1_ns)))
            fail($sformatf("%s: copies %0.2f to %0.2f ns, expected %0.2f ns", what,
                           copy_shortest, copy_longest, t1_ns));
        if (m_flush_rises != 1)
            fail($sformatf("%s: m_flush rose %0d times", what, m_flush_rises));

        if (sum < TOLERANCE) begin
            if (out_pulses != 0)
                fail($sformatf("%s: %0d out pulses on an empty sum", what, out_pulses));
        end else if (out_pulses != 1)
            fail($sformatf("%s: %0d out pulses", what, out_pulses));
        else if (!near(out_width, sum))
            fail($sformatf("%s: out %0.2f ns, expected %0.2f ns", what, out_width, sum));

        if (!near(x_stored, sum))
            fail($sformatf("%s: X holds %0.2f ns, expected %0.2f ns", what, x_stored, sum));
        check_empty(what, 1'b0);
    endtask

    task reset_macro();
        bit ok;

        start_record();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #3.1;
        rst_n = 1'b1;
        armed = 1'b1;
        wait_idle(RESET_CLOCKS, ok);

        if (!ok)
            fail($sformatf("busy still high %0d clocks after reset", RESET_CLOCKS));
        if (code !== 3'd0 || overflow !== 1'b0)
            fail($sformatf("code %b and overflow %b after reset", code, overflow));
        if (steps != flushed_steps)
            fail($sformatf("reset steps '%s', expected '%s'", steps, flushed_steps));
        check_empty("after reset", 1'b1);
        #50.3;
    endtask

    // cases
    task case_reset_and_two_ops();
        bit ok;

        begin_case("reset_and_two_ops");
        reset_macro();

        run_op(8.0, t2_width(4), 1'b0, 40.0, 1'b0, ok);
        check_op("t1 first", 4, 1'b0, 8.0, 32.0, normal_steps);
        note($sformatf("t1 first 8 ns code %0d out %0.2f ns", code, out_width));
        #71.3;

        run_op(5.0, t2_width(2), 1'b1, 60.0, 1'b0, ok);
        check_op("t2 first", 2, 1'b0, 5.0, 42.0, normal_steps);
        note($sformatf("t2 first 5 ns code %0d out %0.2f ns", code, out_width));
        end_case();
    endtask

    task case_back_to_back();
        bit  ok;
        real first_end, second_start;

        begin_case("back_to_back");
        reset_macro();

        run_op(6.0, t2_width(3), 1'b0, 30.0, 1'b0, ok);
        first_end = busy_fall_time;
        check_op("first op", 3, 1'b0, 6.0, 18.0, normal_steps);

        // the second t1 rises 2 ps after busy falls
        run_op(8.0, t2_width(1), 1'b0, 30.0, 1'b0, ok);
        second_start = t1_start;
        check_op("second op", 1, 1'b0, 8.0, 26.0, normal_steps);
        note($sformatf("second t1 rose %0.3f ns after busy fell, outs 18 and %0.2f ns",
                       second_start - first_end, out_width));
        end_case();
    endtask

    task case_window();
        bit  ok;
        real t1_end, drop_time;

        begin_case("window");
        reset_macro();

        start_record();
        pulse_t1(2.0);
        #2000.0;
        pulse_t2(t2_width(4));
        wait_idle(OP_CLOCKS, ok);
        if (!ok)
            fail("t2 at 2 us: busy still high");
        check_op("t2 at 2 us", 4, 1'b0, 2.0, 8.0, normal_steps);
        #63.7;

        // no second pulse within the window
        start_record();
        pulse_t1(6.0);
        t1_end = $realtime;
        #1.0;
        wait_idle(OP_CLOCKS, ok);
        drop_time = busy_fall_time - t1_end;
        if (!ok)
            fail("lone t1: busy still high");
        else if (drop_time < 2000.0)
            fail($sformatf("lone t1 dropped %0.1f ns after it fell, inside the window",
                           drop_time));
        if (overflow !== 1'b1)
            fail("lone t1: overflow not raised");
        if (lap_requests != 0 || out_pulses != 0 || steps != "")
            fail($sformatf("lone t1: %0d lap requests, %0d out pulses, steps '%s'",
                           lap_requests, out_pulses, steps));
        if (m_flush_rises != 1)
            fail($sformatf("lone t1: m_flush rose %0d times", m_flush_rises));
        if (!near(acc_x.line.stored_time(), 8.0))
            fail($sformatf("lone t1: X holds %0.2f ns", acc_x.line.stored_time()));
        check_empty("lone t1", 1'b0);

        // A late t2 starts the next op, and its t1 must find an empty multiplicand.
        if ($realtime < t1_end + 3000.0)
            #(t1_end + 3000.0 - $realtime);
        run_op(3.0, t2_width(2), 1'b1, 100.0, 1'b0, ok);
        check_op("t2 3 us after the lone t1", 2, 1'b1, 3.0, 14.0, normal_steps);
        note($sformatf("accepted at 2 us, lone t1 dropped after %0.0f ns, next op out %0.2f ns",
                       drop_time, out_width));
        end_case();
    endtask

    task case_repeated_t1();
        bit ok;

        begin_case("repeated_t1");
        reset_macro();

        start_record();
        pulse_t1(8.0);
        #30.0;
        pulse_t1(5.0);
        #30.0;
        pulse_t2(t2_width(2));
        wait_idle(OP_CLOCKS, ok);
        if (!ok)
            fail("repeat before t2: busy still high");
        check_op("repeat before t2", 2, 1'b1, 8.0, 16.0, normal_steps);
        #41.1;

        // repeat during the laps, in an op that clears overflow
        start_record();
        clear = 1'b1;
        pulse_t1(4.0);
        #30.0;
        pulse_t2(t2_width(3));
        wait_laps(OP_CLOCKS, ok);
        if (!ok)
            fail("repeat during laps: no laps");
        #5.0;
        if (overflow !== 1'b0)
            fail("repeat during laps: clear did not drop overflow");
        pulse_t1(3.0);
        wait_idle(OP_CLOCKS, ok);
        clear = 1'b0;
        if (!ok)
            fail("repeat during laps: busy still high");
        check_op("repeat during laps", 3, 1'b1, 4.0, 12.0, cleared_steps);
        note($sformatf("repeats before t2 and during the laps raise overflow, outs 16 and %0.2f ns",
                       out_width));
        #41.1;

        // repeat that ends in the op's last clock, after y_flush has fallen and before busy does
        start_record();
        clear = 1'b1;
        pulse_t1(4.0);
        #30.0;
        pulse_t2(t2_width(3));
        wait_y_flush_end(OP_CLOCKS, ok);
        if (!ok)
            fail("repeat in the last clock: y_flush never fell");
        #5.0;
        pulse_t1(3.0);
        if (busy !== 1'b1)
            fail("repeat in the last clock: busy fell before the repeat ended");
        wait_idle(OP_CLOCKS, ok);
        clear = 1'b0;
        if (!ok)
            fail("repeat in the last clock: busy still high");
        check_op("repeat in the last clock", 3, 1'b1, 4.0, 12.0, cleared_steps);
        #300.0;
        if (busy !== 1'b0)
            fail("repeat in the last clock: taken as the first pulse of a new op");
        end_case();
    endtask

    task case_code_zero();
        bit ok;

        begin_case("code_zero");
        reset_macro();

        run_op(4.0, t2_width(1), 1'b0, 30.0, 1'b0, ok);
        check_op("code 1", 1, 1'b0, 4.0, 4.0, normal_steps);
        #55.5;

        run_op(6.0, t2_width(0), 1'b0, 30.0, 1'b0, ok);
        check_op("code 0", 0, 1'b0, 6.0, 4.0, no_lap_steps);
        note($sformatf("no laps, sum kept at %0.2f ns", out_width));
        end_case();
    endtask

    task case_code_above_four();
        bit ok;

        begin_case("code_above_four");
        reset_macro();

        // long enough for eight edges, so the ring has to be stopped
        run_op(3.0, 45.0, 1'b0, 30.0, 1'b0, ok);
        check_op("t2 of 45 ns", 5, 1'b1, 3.0, 12.0, normal_steps);
        note($sformatf("ring stopped after %0d edges, code %0d, out %0.2f ns", ring_edges, code,
                       out_width));
        end_case();
    endtask

    task case_clear();
        bit ok;

        begin_case("clear");
        reset_macro();

        run_op(3.0, t2_width(5), 1'b0, 30.0, 1'b0, ok);
        check_op("before clear", 5, 1'b1, 3.0, 12.0, normal_steps);
        #47.9;

        run_op(5.0, t2_width(3), 1'b0, 30.0, 1'b1, ok);
        check_op("with clear", 3, 1'b0, 5.0, 15.0, cleared_steps);
        if (x_at_laps != 0.0)
            fail($sformatf("with clear: X held %0.2f ns when the laps began", x_at_laps));
        note($sformatf("X empty at the laps, out %0.2f ns, overflow cleared", out_width));
        end_case();
    endtask

    task case_power_down();
        bit  ok;
        int  edges_before;
        real pd_fall;

        begin_case("power_down");
        reset_macro();

        // overflow is raised here and must outlast the power-down
        run_op(3.0, 45.0, 1'b0, 30.0, 1'b0, ok);
        check_op("before pd", 5, 1'b1, 3.0, 12.0, normal_steps);

        pd = 1'b1;
        repeat (8) @(posedge clk);
        if (dut.state != dut.POWER_DOWN)
            fail($sformatf("pd high: state %s", dut.state.name()));
        if (busy !== 1'b1 || write_open !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("pd high: busy %b, write_open %b, ring_run %b", busy, write_open,
                           ring_run));
        if (gates != '0)
            fail($sformatf("pd high: gates %b", gates));
        edges_before = gclk_edges;
        #1000.0;
        if (gclk_edges != edges_before)
            fail($sformatf("pd high: %0d gated clock edges", gclk_edges - edges_before));

        start_record();
        pd = 1'b0;
        pd_fall = $realtime;
        wait_idle(OP_CLOCKS, ok);
        if (!ok)
            fail("wake: busy still high");
        if (busy_rises != 0 || busy_falls != 1)
            fail($sformatf("wake: busy rose %0d and fell %0d times", busy_rises, busy_falls));
        if (steps != flushed_steps)
            fail($sformatf("wake: steps '%s', expected '%s'", steps, flushed_steps));
        if (x_flush_time - pd_fall < 1000.0)
            fail($sformatf("wake: flush began %0.1f ns after pd fell", x_flush_time - pd_fall));
        if (busy_fall_time - x_flush_time < ACC_FULL_SCALE)
            fail($sformatf("wake: flush lasted %0.1f ns", busy_fall_time - x_flush_time));
        check_empty("wake", 1'b1);
        note($sformatf("flush from %0.0f ns, busy low %0.0f ns after pd fell",
                       x_flush_time - pd_fall, busy_fall_time - pd_fall));

        run_op(8.0, t2_width(4), 1'b0, 30.0, 1'b0, ok);
        check_op("right after wake", 4, 1'b1, 8.0, 32.0, normal_steps);
        note($sformatf("op right after wake out %0.2f ns, overflow kept", out_width));
        end_case();
    endtask

    task case_reset_mid_op();
        bit ok;

        begin_case("reset_mid_op");
        reset_macro();

        start_record();
        pulse_t1(8.0);
        #30.0;
        pulse_t2(t2_width(5));
        wait_laps(OP_CLOCKS, ok);
        if (!ok)
            fail("first op: no laps");
        #30.0;
        if (overflow !== 1'b1 || copies < 1)
            fail($sformatf("first op: overflow %b and %0d copies before the reset", overflow,
                           copies));

        start_record();
        rst_n = 1'b0;
        #1.0;
        if (busy !== 1'b1 || code !== 3'd0 || overflow !== 1'b0)
            fail($sformatf("in reset: busy %b, code %b, overflow %b", busy, code, overflow));
        if (!(x_flush && y_flush && m_flush) || write_open || ring_run || lap || lap_req
            || x_wr_m || x_trig || y_trig)
            fail($sformatf("in reset: gates %b", gates));
        repeat (3) @(posedge clk);
        #7.3;
        rst_n = 1'b1;
        wait_idle(RESET_CLOCKS, ok);
        if (!ok)
            fail("busy still high after the reset");
        if (steps != flushed_steps)
            fail($sformatf("reset steps '%s', expected '%s'", steps, flushed_steps));
        check_empty("after the reset", 1'b1);
        #43.3;

        run_op(5.0, t2_width(3), 1'b0, 30.0, 1'b0, ok);
        check_op("clean op", 3, 1'b0, 5.0, 15.0, normal_steps);
        note($sformatf("registers empty after the reset, clean op out %0.2f ns", out_width));
        end_case();
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("sahmac_sequencer_tb.vcd");
            $dumpvars(1, sahmac_sequencer_tb);
            $dumpvars(1, dut);
        end

        #3.3;
        case_reset_and_two_ops();
        case_back_to_back();
        case_window();
        case_repeated_t1();
        case_code_zero();
        case_code_above_four();
        case_clear();
        case_power_down();
        case_reset_mid_op();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
