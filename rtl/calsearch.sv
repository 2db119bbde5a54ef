// Calibration search of the fifteen slices' trim codes.
module calsearch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  log2n,
    input  logic        fine,
    input  logic [14:0] q,
    output logic        cal,
    output logic        fineb,
    output logic [74:0] tpb,           // tpb[5(k-1)+b] is pin tpb<k>_<b>, active low
    output logic [74:0] tnb,           // tnb[5(k-1)+b] is pin tnb<k>_<b>, active low
    output logic [14:0] out_of_range,
    output logic        done
);

    localparam int SLICES = 15;
    localparam int TOP = 31;
    localparam int LAST_EXTRA = 3;     // the last two counts take 8 N cycles
    localparam int MAX_ORDER = 6;      // log2n above 6 counts as 6
    localparam int LATENCY = 6;        // decisions between the last counted one and the next code
    localparam int WIDTH = 10;         // up to 2^(6 + 3) counted cycles

    typedef enum logic [2:0] {IDLE, FIRST, BITS, LAST_M, LAST_M1} phase_t;

    (* fsm_encoding = "none" *)
    phase_t           phase;
    logic [2:0]       bit_index;
    logic [WIDTH-1:0] cycle;
    logic [WIDTH-1:0] n_bits;          // N, the count of the first step and the bits
    logic [WIDTH-1:0] n_last;          // 8 N, the count of the last two steps
    logic             searching;       // phase is not IDLE
    logic             fine_seen;
    logic             fine_mode;
    logic             start_seen;
    logic [3:0]       log2n_seen;
    logic             settle;          // the next falling edge drops the settling decision
    logic             restart;         // as settle, but not at m + 1
    logic             counting_ahead;  // counting, one falling edge early
    logic             counting;        // on the rising edge: the next one takes q into a count
    logic             step_end;        // the next falling edge launches the next code
    logic             search_end;      // step_end of the last step
    logic             step_end_next;
    logic             clear_next;
    logic             clear;           // a start or a change of fine, for the slices
    logic             first_end_next;  // step_end of the first step, one edge ahead
    logic [WIDTH-1:0] count_last;      // the step's count, n, one edge behind phase
    logic [LATENCY-2:0] tail;          // edges since the count's last event, one-hot
    logic             at_first;        // phase, one edge later
    logic             at_bits;
    logic             at_last_m;
    logic             at_last_m1;
    logic [4:0]       trial;           // bit under trial, one edge after bit_index

    phase_t           phase_next;
    logic             idle_next;       // phase_next is IDLE
    logic             count_full;      // cycle has reached n
    logic [2:0]       order;           // log2 N, log2n capped
    logic             range_change;    // fine_seen and fine_mode differ, one edge ahead
    logic             begin_search;    // start has risen while idle, one edge ahead
    logic [WIDTH-1:0] cycle_toggle;

    // DECISIONS
    // The rising edge between two falling edges holds the counting of the later one, so the
    // slices gate q with it a full period after it is taken. No reset, as for q below.
    always_ff @(posedge clk)
        counting <= counting_ahead;

    // CONTROL
    // Every falling-edge flop resets to 0, since the library's set flops switch on the rising
    // edge. A start or a change of fine sets what a search reads (bit_index, dp).
    // The slices read the phase only at the end of a step, so they take it from registers that
    // follow one edge behind.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            at_first   <= 1'b0;
            at_bits    <= 1'b0;
            at_last_m  <= 1'b0;
            at_last_m1 <= 1'b0;
            trial      <= '0;
        end else begin
            at_first   <= phase == FIRST;
            at_bits    <= phase == BITS;
            at_last_m  <= phase == LAST_M;
            at_last_m1 <= phase == LAST_M1;
            trial      <= 5'd1 << bit_index;
        end
    end

    assign fineb = !fine_mode;

    always_comb begin
        phase_next = phase;
        if (range_change)
            phase_next = IDLE;
        else if (begin_search)
            phase_next = FIRST;
        else if (step_end)
            case (phase)
                FIRST:   phase_next = BITS;
                BITS:    if (bit_index == 3'd0) phase_next = LAST_M;
                LAST_M:  phase_next = LAST_M1;
                default: phase_next = IDLE;
            endcase
    end

    assign idle_next = range_change || !begin_search && (phase == IDLE || search_end);
    assign step_end_next = searching && !range_change && !begin_search && !step_end && tail[LATENCY-2];
    assign first_end_next = step_end_next && phase == FIRST;
    // cycle counts up from 0, so its bit of n first rises at n.
    assign count_full = (cycle & count_last) != '0;
    assign clear_next = fine != fine_seen || start && !start_seen && idle_next;
    assign order = (log2n_seen > 4'(MAX_ORDER)) ? 3'(MAX_ORDER) : log2n_seen[2:0];

    // Bit i of cycle toggles where all bits below it are 1
    for (genvar i = 0; i < WIDTH; i++) begin : cycle_count
        if (i == 0) begin : lowest
            assign cycle_toggle[i] = 1'b1;
        end else begin : above
            assign cycle_toggle[i] = &cycle[i-1:0];
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            bit_index    <= '0;
            cycle        <= '0;
            n_bits       <= '0;
            n_last       <= '0;
            searching    <= 1'b0;
            fine_seen    <= 1'b0;
            fine_mode    <= 1'b0;
            start_seen   <= 1'b0;
            log2n_seen   <= '0;
            range_change <= 1'b0;
            begin_search <= 1'b0;
            clear        <= 1'b0;
            settle       <= 1'b0;
            restart      <= 1'b0;
            counting_ahead <= 1'b0;
            step_end     <= 1'b0;
            search_end   <= 1'b0;
            count_last   <= '0;
            tail         <= '0;
            cal          <= 1'b0;
            done         <= 1'b0;
        end else begin
            fine_seen    <= fine;
            fine_mode    <= fine_seen;
            start_seen   <= start;
            log2n_seen   <= log2n;
            phase        <= phase_next;
            range_change <= fine != fine_seen;
            begin_search <= start && !start_seen && idle_next;
            clear        <= clear_next;
            settle       <= 1'b0;
            restart      <= 1'b0;
            step_end     <= step_end_next;
            search_end   <= step_end_next && phase == LAST_M1;
            searching    <= !idle_next;
            count_last   <= (phase == LAST_M || phase == LAST_M1) ? n_last : n_bits;
            tail         <= '0;

            if (range_change) begin
                counting_ahead <= 1'b0;
                cal      <= 1'b0;
                done     <= 1'b0;
            end else if (begin_search) begin
                counting_ahead <= 1'b0;
                bit_index <= 3'd4;
                cycle     <= '0;
                n_bits    <= WIDTH'(1) << order;
                n_last    <= WIDTH'(1) << (4'(order) + 4'(LAST_EXTRA));
                cal       <= 1'b1;
                done      <= 1'b0;
            end else if (step_end) begin
                cycle    <= '0;
                counting_ahead <= 1'b0;
                if (phase == BITS && bit_index != 3'd0)
                    bit_index <= bit_index - 3'd1;
                if (phase == LAST_M1) begin
                    cal  <= 1'b0;
                    done <= 1'b1;
                end
            end else if (searching) begin
                // q of the step's decision j is in one_rise at falling edge j + 1 and in the count
                // at j + 2. The count takes events at edges 3 to n + 2, counting_ahead is high one
                // edge earlier, and the first decision is left out.
                cycle      <= cycle ^ cycle_toggle;
                settle     <= cycle == WIDTH'(1);
                restart    <= cycle == WIDTH'(1) && phase != LAST_M1;
                // At n counting_ahead falls and the step's last LATENCY edges begin.
                tail <= {tail[LATENCY-3:0], counting_ahead && count_full};
                if (cycle == '0)
                    counting_ahead <= 1'b1;
                else if (count_full)
                    counting_ahead <= 1'b0;
            end
        end
    end

    // SLICES
    for (genvar k = 0; k < SLICES; k++) begin : slice
        logic             dp;          // side of the code
        logic             first;       // majority at code zero
        logic [4:0]       mag;         // magnitude kept so far
        logic [4:0]       mag_up;      // mag + 1, one edge later
        logic             top;         // mag at 31, one edge later
        logic             one_rise;    // q was 1 and counting high, at the rising edge
        logic             zero_rise;
        logic             one;         // q of a counted decision was 1
        logic             zero;        // q of a counted decision was 0
        logic [WIDTH+1:0] balance;     // ones minus zeros, from zero or from the count at m
        logic [WIDTH+1:0] difference;  // the count at m less the one at m + 1
        logic             balance_low;     // lower nibbles of balance non-zero, one edge later
        logic             difference_low;
        logic             majority;    // balance above zero, one edge later, but not at m + 1
        logic             nearer;      // m + 1 counted nearer half than m, one edge later
        logic             flag;
        logic             step_here;   // copies of step_end and first_end
        logic             first_here;
        logic [4:0]       tp_code;
        logic [4:0]       tn_code;

        // The step's end chooses between codes registered ahead of it. yes is the choice where
        // the step's count (nearer at m + 1, else majority) is 1.
        logic             choice;
        logic             keep_bit;    // in the bits, yes keeps the trial bit
        logic             drop_bit;    // in the bits, no keeps it
        logic             up_yes;      // yes steps mag up
        logic             up_no;
        logic             mag_up_yes;  // yes keeps mag + 1
        logic [4:0]       tp_yes;
        logic [4:0]       tp_no;
        logic [4:0]       tn_yes;
        logic [4:0]       tn_no;
        logic [4:0]       mag_yes;
        logic [4:0]       mag_no;
        logic [4:0]       kept;        // magnitude where the bit under trial stays
        logic [4:0]       dropped;
        logic [4:0]       code_yes;
        logic [4:0]       code_no;
        logic [4:0]       code_yes_q;  // code_yes, one edge later
        logic [4:0]       code_no_q;
        logic [4:0]       mag_if_yes;
        logic [4:0]       mag_if_no;

        // Decisions
        // q changes from 1.9 ns after a rising edge until the next decision, so the next rising
        // edge takes it in the middle of its valid window, gated by counting. The falling edge
        // after it passes the event on with no gate, since that half period also carries the
        // clock tree's skew. No reset on the rising edge, since rst_n may fall at a rising edge.
        // counting_ahead is 0 in reset, so the second rising edge in it clears both.
        always_ff @(posedge clk) begin
            one_rise  <= counting && q[k];
            zero_rise <= counting && !q[k];
        end

        // Counts
        // At m + 1 the balance goes on from the count at m, so it holds b(m) + b(m + 1), while
        // difference holds b(m) - b(m + 1). |b(m + 1)| < |b(m)| where both are non-zero and of
        // one sign, and no count needs a magnitude or a compare.
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                one  <= 1'b0;
                zero <= 1'b0;
            end else begin
                one  <= one_rise;
                zero <= zero_rise;
            end
        end

        nibble_counter #(.WIDTH(WIDTH + 2)) balance_count (
            .clk         (clk),
            .rst_n       (rst_n),
            .load        (restart),
            .value       ('0),
            .increment   (one),
            .decrement   (zero),
            .total       (balance),
            .low_nonzero (balance_low)
        );

        nibble_counter #(.WIDTH(WIDTH + 2)) difference_count (
            .clk         (clk),
            .rst_n       (rst_n),
            .load        (settle),
            .value       (balance),
            .increment   (zero),
            .decrement   (one),
            .total       (difference),
            .low_nonzero (difference_low)
        );

        // The lower nibbles are final from n + 4, so their registered flag holds at n + 6, where
        // majority and nearer take it with the top nibble.
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                majority <= 1'b0;
                nearer   <= 1'b0;
                mag_up   <= '0;
                top      <= 1'b0;
            end else begin
                mag_up   <= mag + 5'd1;
                top      <= mag == 5'(TOP);
                majority <= !at_last_m1 && !balance[WIDTH+1] && (balance_low || balance[WIDTH:WIDTH-2] != '0);
                nearer   <= at_last_m1 && (balance_low || balance[WIDTH+1 -: 4] != '0)
                            && (difference_low || difference[WIDTH+1 -: 4] != '0)
                            && balance[WIDTH+1] == difference[WIDTH+1];
            end
        end

        // Candidate codes
        // In the bits the trial bit stays where majority equals first, so yes keeps it only where
        // first is 1. At m mag steps up either way, at m + 1 only on yes, and never from 31. The
        // step's flags are the slice's own registers, one edge behind the phase.
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                keep_bit   <= 1'b0;
                drop_bit   <= 1'b0;
                up_yes     <= 1'b0;
                up_no      <= 1'b0;
                mag_up_yes <= 1'b0;
            end else begin
                keep_bit   <= at_bits && first;
                drop_bit   <= at_bits && !first;
                up_yes     <= (at_last_m || at_last_m1) && !top;
                up_no      <= at_last_m && !top;
                mag_up_yes <= at_last_m1 && !top;
            end
        end

        assign kept = mag | trial;
        assign dropped = mag;
        always_comb begin
            if (at_first) begin
                code_yes = 5'b10000;
                code_no  = 5'b10000;
            end else if (keep_bit || drop_bit) begin
                code_yes = (keep_bit ? kept : dropped) | (trial >> 1);
                code_no  = (drop_bit ? kept : dropped) | (trial >> 1);
            end else begin
                code_yes = up_yes ? mag_up : mag;
                code_no  = up_no ? mag_up : mag;
            end
            mag_if_yes = keep_bit ? kept : mag_up_yes ? mag_up : mag;
            mag_if_no  = drop_bit ? kept : mag;
        end

        // The candidates take two edges, which their first use, seven edges or more after the
        // step's end, leaves room for.
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                code_yes_q <= '0;
                code_no_q  <= '0;
            end else begin
                code_yes_q <= code_yes;
                code_no_q  <= code_no;
            end
        end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                tp_yes  <= '0;
                tp_no   <= '0;
                tn_yes  <= '0;
                tn_no   <= '0;
                mag_yes <= '0;
                mag_no  <= '0;
            end else begin
                mag_yes <= mag_if_yes;
                mag_no  <= mag_if_no;
                if (at_first) begin
                    tp_yes <= code_yes_q;
                    tp_no  <= '0;
                    tn_yes <= '0;
                    tn_no  <= code_no_q;
                end else begin
                    tp_yes <= dp ? code_yes_q : '0;
                    tp_no  <= dp ? code_no_q : '0;
                    tn_yes <= dp ? '0 : code_yes_q;
                    tn_no  <= dp ? '0 : code_no_q;
                end
            end
        end

        assign choice = majority || nearer;

        // Each slice takes step_end and first_end from its own copy, so that neither drives the
        // whole array's code flops. keep stops synthesis merging the copies. clear has none, as
        // it comes from the inputs half a period after the rising edge.
        (* keep *)
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) begin
                step_here  <= 1'b0;
                first_here <= 1'b0;
            end else begin
                step_here  <= step_end_next;
                first_here <= first_end_next;
            end

        // first is read only in the bits of a search, which a clear stops, so it does not wait
        // for clear. dp goes to 1 on a change of fine as well, where no search uses it.
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) begin
                first <= 1'b0;
                dp    <= 1'b0;
            end else begin
                if (first_here)
                    first <= majority;
                if (clear)
                    dp <= 1'b1;
                else if (first_here)
                    dp <= majority;
            end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                mag        <= '0;
                flag       <= 1'b0;
                tp_code    <= '0;
                tn_code    <= '0;
            end else if (clear) begin
                mag     <= '0;
                flag    <= 1'b0;
                tp_code <= '0;
                tn_code <= '0;
            end else if (step_here) begin
                if (at_last_m1)
                    flag <= top;
                mag     <= choice ? mag_yes : mag_no;
                tp_code <= choice ? tp_yes : tp_no;
                tn_code <= choice ? tn_yes : tn_no;
            end
        end

        // A reset-to-zero flop on the falling edge and an inverter reach the pin sooner than a
        // set flop, which the library has on the rising edge only.
        assign tpb[5*k +: 5] = ~tp_code;
        assign tnb[5*k +: 5] = ~tn_code;
        assign out_of_range[k] = flag;
    end

endmodule


// An up-down counter in nibbles, each passing its carry to the next one edge later. total is
// exact from the second edge after the last count.
module nibble_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] value,
    input  logic             increment,
    input  logic             decrement,
    output logic [WIDTH-1:0] total,
    output logic             low_nonzero   // the nibbles below the top one non-zero, one edge later
);

    localparam int NIBBLES = WIDTH / 4;

    logic [NIBBLES-2:0] carry_up;      // out of nibble g into nibble g + 1
    logic [NIBBLES-2:0] carry_down;

    for (genvar g = 0; g < NIBBLES; g++) begin : nibble
        logic [3:0] bits;
        logic       up;
        logic       down;
        logic [3:0] toggle;

        if (g == 0) begin : lowest
            assign up = increment;
            assign down = decrement;
        end else begin : above
            assign up = carry_up[g-1];
            assign down = carry_down[g-1];
        end

        // Bit i toggles where the bits below it are all 1 going up or all 0 going down.
        assign toggle[0] = up || down;
        for (genvar i = 1; i < 4; i++) begin : toggles
            assign toggle[i] = up && &bits[i-1:0] || down && ~|bits[i-1:0];
        end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n)
                bits <= '0;
            else if (load)
                bits <= value[4*g +: 4];
            else
                bits <= bits ^ toggle;
        end

        // Carry into the next nibble
        if (g < NIBBLES - 1) begin : carry
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    carry_up[g]   <= 1'b0;
                    carry_down[g] <= 1'b0;
                end else begin
                    carry_up[g]   <= !load && up && &bits;
                    carry_down[g] <= !load && down && ~|bits;
                end
            end
        end

        assign total[4*g +: 4] = bits;
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            low_nonzero <= 1'b0;
        else
            low_nonzero <= total[WIDTH-5:0] != '0;

endmodule
