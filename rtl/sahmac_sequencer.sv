// The sequencer accepts one multiplicand pulse (t1) and one multiplier pulse (t2) per op through
// asynchronous flags, counts the gated ring's edges in Gray code while t2 is high, and then steps
// the time registers through laps, the two complement transfers and their flushes. Laps are
// self-timed by the multiplicand register's own output, and everything else runs on a gated copy
// of clk that is open only while an op, a wake-up or a reset flush is in progress.
`timescale 1ns/1ps

module sahmac_sequencer #(
    parameter logic [6:0] WINDOW_CLOCKS   = 7'd106,  // 2 us gap, the second pulse and its synchronizer
    parameter logic [6:0] WAKE_CLOCKS     = 7'd50,   // 1 us of bias settling after pd falls
    parameter logic [6:0] FLUSH_CLOCKS    = 7'd16,   // longer than the slowest accumulator, 290 ns at ss_cold
    parameter logic [2:0] MFLUSH_CLOCKS   = 3'd6,    // longer than the slowest multiplicand line, 90 ns at ss_cold
    parameter logic [6:0] WATCHDOG_CLOCKS = 7'd40    // the slowest read, 290 ns, with margin and the synchronizer
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       clear,

    // analog side, through kit inverters
    input  logic       t1,
    input  logic       t2,
    input  logic       ring,
    input  logic       m_out,
    input  logic       x_full,
    input  logic       y_full,

    // host side
    output logic       busy,
    output logic [2:0] code,
    output logic       overflow,

    // gate table, through kit buffers
    output logic       write_open,
    output logic       ring_run,
    output logic       lap,
    output logic       lap_req,
    output logic       m_flush,
    output logic       x_wr_m,
    output logic       x_wr_y,
    output logic       x_trig,
    output logic       x_flush,
    output logic       y_wr_x,
    output logic       y_trig,
    output logic       y_flush,
    output logic       out_gate
);

    typedef enum logic [3:0] {
        IDLE, WAIT, CAPTURE, CLEAR_X, LAPS, X_READ, X_FLUSH, X_REST, Y_READ, Y_FLUSH,
        DROP, FLUSH_ALL, POWER_DOWN, WAKE
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [2:0] mflush_timer;
    logic       flag_clear;
    logic       ready;

    // input-accept flags
    logic t1_flag, t2_flag, t2_open;

    // flag_clear holds the flags clear for a whole clock, so the inputs stay closed until it
    // falls and busy covers it.
    assign ready      = ((state == IDLE) || (state == WAIT)) && !flag_clear;
    assign write_open = ready && !t1_flag;
    assign t2_open    = ready && !t2_flag;

    always_ff @(negedge t1 or posedge flag_clear)
        if (flag_clear)
            t1_flag <= 1'b0;
        else if (write_open)
            t1_flag <= 1'b1;

    always_ff @(negedge t2 or posedge flag_clear)
        if (flag_clear)
            t2_flag <= 1'b0;
        else if (t2_open)
            t2_flag <= 1'b1;

    // rejected pulses
    // A pulse that ends while its input is closed toggles a reject flop, which only rst_n
    // resets, so a pulse that ends while the flags are held clear is still seen. The clocked
    // side raises overflow once for every toggle it has not seen yet.
    logic t1_reject, t2_reject, t1_reject_seen, t2_reject_seen, reject_open, reject_pending;
    logic repeated;

    assign reject_open = (t1_reject != t1_reject_seen) || (t2_reject != t2_reject_seen);

    always_ff @(negedge t1 or negedge rst_n)
        if (!rst_n)
            t1_reject <= 1'b0;
        else if (!write_open)
            t1_reject <= !t1_reject;

    always_ff @(negedge t2 or negedge rst_n)
        if (!rst_n)
            t2_reject <= 1'b0;
        else if (!t2_open)
            t2_reject <= !t2_reject;

    // ring count, Gray code, stops at 5
    logic [2:0] gray;
    logic       stop;

    always_ff @(posedge ring or posedge flag_clear)
        if (flag_clear)
            gray <= 3'b000;
        else
            case (gray)
                3'b000:  gray <= 3'b001;
                3'b001:  gray <= 3'b011;
                3'b011:  gray <= 3'b010;
                3'b010:  gray <= 3'b110;
                default: gray <= 3'b111;
            endcase

    // The count holds at 5 until the flags clear, so its decode is the stop latch. Only one
    // bit changes on the way in, so the decode cannot glitch.
    assign stop = (gray == 3'b111);

    assign ring_run = t2_open && !stop;

    // self-timed laps
    // Heads are counted on the rising edge of m_out and tails on its falling edge. lap_req
    // depends on the head count, which settles a whole band width before the tail leaves,
    // so the last tail cannot glitch a new request out.
    logic [2:0] heads, tails;

    always_ff @(posedge m_out or negedge lap)
        if (!lap)
            heads <= 3'd0;
        else if (heads != 3'd7)
            heads <= heads + 3'd1;

    always_ff @(negedge m_out or negedge lap)
        if (!lap)
            tails <= 3'd0;
        else if (tails != 3'd7)
            tails <= tails + 3'd1;

    assign lap_req = lap && !m_out && (heads < code);

    // clock gate
    logic gate_enable, gate_latch, gclk, pd_seen;

    // The gate is open while rst_n is low, so a reset that began before the first clock
    // still reaches the registers. It also stays open until the state has followed the
    // synchronized pd, because pd_seen settles one clock before the state can see it.
    assign gate_enable = (state != IDLE && state != POWER_DOWN) || t1_flag || t2_flag
                         || (pd != pd_seen) || (pd_seen != (state == POWER_DOWN))
                         || flag_clear || !rst_n || reject_open;

    always_latch
        if (!clk)
            gate_latch = gate_enable;

    assign gclk = clk && gate_latch;

    // synchronizers
    // flag_clear resets the flags asynchronously and these stages synchronously, on purpose
    /* verilator lint_off SYNCASYNCNET */
    logic [1:0] t1_sync, t2_sync, pd_sync, m_sync, x_sync, y_sync;
    logic [1:0] done_sync, t1_reject_sync, t2_reject_sync;
    logic       laps_done;

    assign laps_done = (tails >= code);

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            t1_sync   <= 2'b00;
            t2_sync   <= 2'b00;
            pd_sync   <= 2'b00;
            m_sync    <= 2'b00;
            x_sync    <= 2'b00;
            y_sync    <= 2'b00;
            done_sync <= 2'b00;
        end else if (flag_clear) begin
            // the flags were just cleared, so drop what is still in flight
            t1_sync   <= 2'b00;
            t2_sync   <= 2'b00;
            done_sync <= 2'b00;
            pd_sync   <= {pd_sync[0], pd};
            m_sync    <= {m_sync[0], m_out};
            x_sync    <= {x_sync[0], x_full};
            y_sync    <= {y_sync[0], y_full};
        end else begin
            t1_sync   <= {t1_sync[0], t1_flag};
            t2_sync   <= {t2_sync[0], t2_flag};
            pd_sync   <= {pd_sync[0], pd};
            m_sync    <= {m_sync[0], m_out};
            x_sync    <= {x_sync[0], x_full};
            y_sync    <= {y_sync[0], y_full};
            done_sync <= {done_sync[0], laps_done};
        end

    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            t1_reject_sync <= 2'b00;
            t2_reject_sync <= 2'b00;
        end else begin
            t1_reject_sync <= {t1_reject_sync[0], t1_reject};
            t2_reject_sync <= {t2_reject_sync[0], t2_reject};
        end

    assign pd_seen = pd_sync[1];
    assign reject_pending = (t1_reject_sync[1] != t1_reject_seen)
                            || (t2_reject_sync[1] != t2_reject_seen);

    // step sequence
    logic clear_op;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state        <= FLUSH_ALL;
            timer        <= '0;
            mflush_timer <= '0;
            flag_clear   <= 1'b1;
            code         <= 3'd0;
            overflow     <= 1'b0;
            clear_op     <= 1'b0;
            repeated     <= 1'b0;
            t1_reject_seen <= 1'b0;
            t2_reject_seen <= 1'b0;
        end else begin
            flag_clear <= 1'b0;
            timer      <= timer + 7'd1;
            if (mflush_timer != 0)
                mflush_timer <= mflush_timer - 3'd1;

            if (pd_sync[1] && state != POWER_DOWN) begin
                state      <= POWER_DOWN;
                flag_clear <= 1'b1;
            end else
                case (state)
                    // The synchronizers still hold the last op's flags while flag_clear is high.
                    IDLE:
                        if (!flag_clear && (t1_sync[1] || t2_sync[1])) begin
                            state <= WAIT;
                            timer <= '0;
                        end

                    WAIT:
                        if (t1_sync[1] && t2_sync[1]) begin
                            state    <= CAPTURE;
                            clear_op <= clear;
                        end else if (timer == WINDOW_CLOCKS) begin
                            state        <= DROP;
                            overflow     <= 1'b1;
                            mflush_timer <= MFLUSH_CLOCKS;
                        end

                    // The ring stopped when t2 fell, two clocks ago, so the count is still.
                    CAPTURE: begin
                        case (gray)
                            3'b000:  code <= 3'd0;
                            3'b001:  code <= 3'd1;
                            3'b011:  code <= 3'd2;
                            3'b010:  code <= 3'd3;
                            default: code <= 3'd4;
                        endcase
                        if (clear_op)
                            overflow <= 1'b0;
                        if (gray == 3'b111 || repeated || m_sync[1])
                            overflow <= 1'b1;
                        repeated <= 1'b0;
                        timer <= '0;
                        if (clear_op)
                            state <= CLEAR_X;
                        else
                            state <= LAPS;
                    end

                    CLEAR_X:
                        if (timer == FLUSH_CLOCKS) begin
                            timer <= '0;
                            state <= LAPS;
                        end

                    // done_sync still shows the last op's code for two clocks
                    LAPS:
                        if ((timer > 7'd2 && done_sync[1]) || timer == WATCHDOG_CLOCKS) begin
                            if (!done_sync[1] || x_sync[1])
                                overflow <= 1'b1;
                            mflush_timer <= MFLUSH_CLOCKS;
                            timer        <= '0;
                            state        <= X_READ;
                        end

                    X_READ:
                        if (x_sync[1] || timer == WATCHDOG_CLOCKS) begin
                            timer <= '0;
                            state <= X_FLUSH;
                        end

                    X_FLUSH:
                        if (!x_sync[1] || timer == WATCHDOG_CLOCKS) begin
                            timer <= '0;
                            state <= X_REST;
                        end

                    // X's data input stays low after a flush until its enable has fallen, so
                    // the enable must drop for a clock before Y's read pulse writes into X.
                    X_REST:
                        state <= Y_READ;

                    Y_READ:
                        if (y_sync[1] || timer == WATCHDOG_CLOCKS) begin
                            if (x_sync[1])
                                overflow <= 1'b1;
                            timer <= '0;
                            state <= Y_FLUSH;
                        end

                    Y_FLUSH:
                        if ((!y_sync[1] && mflush_timer == 0) || timer == WATCHDOG_CLOCKS) begin
                            state      <= IDLE;
                            flag_clear <= 1'b1;
                        end

                    DROP:
                        if (mflush_timer == 0) begin
                            state      <= IDLE;
                            flag_clear <= 1'b1;
                        end

                    FLUSH_ALL:
                        if (timer == FLUSH_CLOCKS) begin
                            state      <= IDLE;
                            flag_clear <= 1'b1;
                        end

                    POWER_DOWN:
                        if (!pd_sync[1]) begin
                            timer <= '0;
                            state <= WAKE;
                        end

                    WAKE:
                        if (timer == WAKE_CLOCKS) begin
                            timer <= '0;
                            state <= FLUSH_ALL;
                        end

                    default:
                        state <= IDLE;
                endcase

            // A repeat seen before the op starts must outlast the clear at CAPTURE.
            if (reject_pending) begin
                t1_reject_seen <= t1_reject_sync[1];
                t2_reject_seen <= t2_reject_sync[1];
                overflow       <= 1'b1;
                if (state == WAIT)
                    repeated <= 1'b1;
            end
        end

    // gate table
    assign lap      = (state == LAPS) && code != 3'd0;
    assign x_wr_m   = (state == LAPS);
    assign m_flush  = (mflush_timer != 0) || (state == FLUSH_ALL);
    assign x_trig   = (state == X_READ);
    assign y_wr_x   = (state == X_READ);
    assign x_flush  = (state == X_FLUSH) || (state == CLEAR_X) || (state == FLUSH_ALL);
    assign y_trig   = (state == Y_READ);
    assign x_wr_y   = (state == Y_READ);
    assign out_gate = (state == Y_READ);
    assign y_flush  = (state == Y_FLUSH) || (state == FLUSH_ALL);

    // busy stays up until a pulse rejected in the op's last clock has raised overflow
    assign busy = (state != IDLE) || t1_flag || t2_flag || flag_clear || reject_open;

endmodule
