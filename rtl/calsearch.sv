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

    phase_t           phase;
    logic [2:0]       bit_index;
    logic [WIDTH-1:0] cycle;
    logic [2:0]       order;
    logic             fine_seen;
    logic             fine_mode;
    logic             start_seen;
    logic [3:0]       log2n_seen;
    logic             start_last;
    logic             settle;          // the next falling edge drops the settling decision
    logic             restart;         // as settle, but not at m + 1
    logic             counting;        // the next falling edge takes q into a count
    logic             step_end;        // the next falling edge launches the next code
    logic [3:0]       count_order;     // log2 of the step's count, one edge behind phase
    logic [WIDTH-1:0] last_count;      // cycle at which counting ends, two edges behind phase
    logic [WIDTH-1:0] last_cycle;      // cycle at which step_end is set, two edges behind phase
    logic [14:0]      q_rise;
    logic             at_first;        // phase, one edge later
    logic             at_bits;
    logic             at_last_m;
    logic             at_last_m1;
    logic [4:0]       trial;           // bit under trial, one edge after bit_index

    logic             range_change;
    logic             begin_search;
    logic [WIDTH-1:0] cycle_toggle;

    // DECISIONS
    // q changes from 1.9 ns after a rising edge until the next decision, so the next rising edge
    // takes it in the middle of its valid window. No reset here, since rst_n may fall at a rising
    // edge, and nothing counts q_rise until counting rises.
    always_ff @(posedge clk)
        q_rise <= q;

    // CONTROL
    // The slices read the phase only at the end of a step, so they take it from registers that
    // follow one edge behind.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            at_first   <= 1'b0;
            at_bits    <= 1'b0;
            at_last_m  <= 1'b0;
            at_last_m1 <= 1'b0;
            trial      <= 5'b10000;
        end else begin
            at_first   <= phase == FIRST;
            at_bits    <= phase == BITS;
            at_last_m  <= phase == LAST_M;
            at_last_m1 <= phase == LAST_M1;
            trial      <= 5'd1 << bit_index;
        end
    end

    assign range_change = fine_seen != fine_mode;
    assign begin_search = start_seen && !start_last && phase == IDLE;
    assign fineb = !fine_mode;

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
            bit_index    <= 3'd4;
            cycle        <= '0;
            order        <= '0;
            fine_seen    <= 1'b0;
            fine_mode    <= 1'b0;
            start_seen   <= 1'b0;
            log2n_seen   <= '0;
            start_last   <= 1'b0;
            settle       <= 1'b0;
            restart      <= 1'b0;
            counting     <= 1'b0;
            step_end     <= 1'b0;
            count_order  <= '0;
            last_count   <= '0;
            last_cycle   <= '0;
            cal          <= 1'b0;
            done         <= 1'b0;
        end else begin
            fine_seen    <= fine;
            fine_mode    <= fine_seen;
            start_seen   <= start;
            log2n_seen   <= log2n;
            start_last   <= start_seen;
            settle       <= 1'b0;
            restart      <= 1'b0;
            step_end     <= 1'b0;
            count_order  <= (phase == LAST_M || phase == LAST_M1) ? 4'(order) + 4'(LAST_EXTRA) : 4'(order);
            last_count   <= (WIDTH'(1) << count_order) + WIDTH'(1);
            last_cycle   <= (WIDTH'(1) << count_order) + WIDTH'(LATENCY - 1);

            if (range_change) begin
                phase    <= IDLE;
                counting <= 1'b0;
                cal      <= 1'b0;
                done     <= 1'b0;
            end else if (begin_search) begin
                phase     <= FIRST;
                counting  <= 1'b0;
                bit_index <= 3'd4;
                cycle     <= '0;
                order     <= (log2n_seen > 4'(MAX_ORDER)) ? 3'(MAX_ORDER) : log2n_seen[2:0];
                cal       <= 1'b1;
                done      <= 1'b0;
            end else if (step_end) begin
                cycle    <= '0;
                counting <= 1'b0;
                case (phase)
                    FIRST: phase <= BITS;
                    BITS: begin
                        if (bit_index == 3'd0)
                            phase <= LAST_M;
                        else
                            bit_index <= bit_index - 3'd1;
                    end
                    LAST_M: phase <= LAST_M1;
                    default: begin
                        phase <= IDLE;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                    end
                endcase
            end else if (phase != IDLE) begin
                // q of the step's decision j is in q_rise at falling edge j + 1 and in the count
                // at j + 2, so counting spans edges 3 to n + 2 and leaves the first decision out.
                cycle    <= cycle ^ cycle_toggle;
                settle   <= cycle == WIDTH'(1);
                restart  <= cycle == WIDTH'(1) && phase != LAST_M1;
                step_end <= cycle == last_cycle;
                if (cycle == WIDTH'(1))
                    counting <= 1'b1;
                else if (cycle == last_count)
                    counting <= 1'b0;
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
        logic             one;         // q of a counted decision was 1
        logic             zero;        // q of a counted decision was 0
        logic [WIDTH+1:0] balance;     // ones minus zeros, from zero or from the count at m
        logic [WIDTH+1:0] difference;  // the count at m less the one at m + 1
        logic             majority;    // balance above zero, one edge later
        logic             nearer;      // m + 1 counted nearer half than m, one edge later
        logic             flag;
        logic [4:0]       tp_code;
        logic [4:0]       tn_code;

        logic [4:0]       kept;
        logic             take;
        logic [4:0]       code_next;
        logic             dp_next;

        // Counts
        // At m + 1 the balance goes on from the count at m, so it holds b(m) + b(m + 1), while
        // difference holds b(m) - b(m + 1). |b(m + 1)| < |b(m)| where both are non-zero and of
        // one sign, and no count needs a magnitude or a compare.
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                one  <= 1'b0;
                zero <= 1'b0;
            end else begin
                one  <= counting && q_rise[k];
                zero <= counting && !q_rise[k];
            end
        end

        nibble_counter #(.WIDTH(WIDTH + 2)) balance_count (
            .clk       (clk),
            .rst_n     (rst_n),
            .load      (restart),
            .value     ('0),
            .increment (one),
            .decrement (zero),
            .total     (balance)
        );

        nibble_counter #(.WIDTH(WIDTH + 2)) difference_count (
            .clk       (clk),
            .rst_n     (rst_n),
            .load      (settle),
            .value     (balance),
            .increment (zero),
            .decrement (one),
            .total     (difference)
        );

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                majority <= 1'b0;
                nearer   <= 1'b0;
                mag_up   <= 5'd1;
                top      <= 1'b0;
            end else begin
                mag_up   <= mag + 5'd1;
                top      <= mag == 5'(TOP);
                majority <= !balance[WIDTH+1] && balance != '0;
                nearer   <= balance != '0 && difference != '0 && balance[WIDTH+1] == difference[WIDTH+1];
            end
        end

        assign kept = (majority == first) ? mag | trial : mag;
        assign take = !top && nearer;

        // Next code on the pins
        always_comb begin
            dp_next = dp;
            code_next = 5'd0;
            if (at_first) begin
                dp_next = majority;
                code_next = 5'b10000;
            end else if (at_bits) begin
                code_next = kept | (trial >> 1);
            end else if (at_last_m) begin
                code_next = top ? mag : mag_up;
            end else if (at_last_m1) begin
                code_next = take ? mag_up : mag;
            end
        end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                dp         <= 1'b1;
                first      <= 1'b0;
                mag        <= '0;
                flag       <= 1'b0;
                tp_code    <= '0;
                tn_code    <= '0;
            end else if (range_change) begin
                mag     <= '0;
                flag    <= 1'b0;
                tp_code <= '0;
                tn_code <= '0;
            end else if (begin_search) begin
                dp      <= 1'b1;
                mag     <= '0;
                flag    <= 1'b0;
                tp_code <= '0;
                tn_code <= '0;
            end else if (step_end) begin
                if (at_first) begin
                    dp    <= majority;
                    first <= majority;
                end
                if (at_bits)
                    mag <= kept;
                if (at_last_m1) begin
                    mag  <= code_next;
                    flag <= top;
                end
                tp_code <= dp_next ? code_next : 5'd0;
                tn_code <= dp_next ? 5'd0 : code_next;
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
    output logic [WIDTH-1:0] total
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

endmodule
