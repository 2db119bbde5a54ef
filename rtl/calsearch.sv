// Calibration search of the fifteen slices' trim codes, q taken on the rising edge and all else on the falling edge of clk.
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
    localparam int MAX_ORDER = 7;      // log2n above 7 counts as 7
    localparam int LATENCY = 4;        // decisions between the last counted one and the next code
    localparam int WIDTH = 11;         // up to 2^(7 + 3) counted cycles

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
    logic             step_end;        // the next falling edge launches the next code
    logic [WIDTH-1:0] last_cycle;      // cycle at which step_end is set, one edge behind phase
    logic [14:0]      q_rise;
    logic [14:0]      q_fall;

    logic [WIDTH-1:0] n;
    logic             range_change;
    logic             begin_search;

    // DECISIONS
    // q changes from 1.9 ns after a rising edge until the next decision, so the next rising edge
    // takes it in the middle of its valid window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q_rise <= '0;
        else
            q_rise <= q;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            q_fall <= '0;
        else
            q_fall <= q_rise;
    end

    // CONTROL
    assign n = (phase == LAST_M || phase == LAST_M1) ? WIDTH'(1) << (4'(order) + 4'(LAST_EXTRA))
                                                     : WIDTH'(1) << order;
    assign range_change = fine_seen != fine_mode;
    assign begin_search = start_seen && !start_last && phase == IDLE;
    assign fineb = !fine_mode;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            bit_index  <= 3'd4;
            cycle      <= '0;
            order      <= '0;
            fine_seen  <= 1'b0;
            fine_mode  <= 1'b0;
            start_seen <= 1'b0;
            log2n_seen <= '0;
            start_last <= 1'b0;
            settle     <= 1'b0;
            step_end   <= 1'b0;
            last_cycle <= '0;
            cal        <= 1'b0;
            done       <= 1'b0;
        end else begin
            fine_seen  <= fine;
            fine_mode  <= fine_seen;
            start_seen <= start;
            log2n_seen <= log2n;
            start_last <= start_seen;
            settle     <= 1'b0;
            step_end   <= 1'b0;
            last_cycle <= n + WIDTH'(LATENCY - 1);

            if (range_change) begin
                phase <= IDLE;
                cal   <= 1'b0;
                done  <= 1'b0;
            end else if (begin_search) begin
                phase     <= FIRST;
                bit_index <= 3'd4;
                cycle     <= '0;
                order     <= (log2n_seen > 4'(MAX_ORDER)) ? 3'(MAX_ORDER) : log2n_seen[2:0];
                cal       <= 1'b1;
                done      <= 1'b0;
            end else if (step_end) begin
                cycle <= '0;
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
                // The settling decision reaches the count at the step's third falling edge.
                cycle    <= cycle + 1'b1;
                settle   <= cycle == WIDTH'(1);
                step_end <= cycle == last_cycle;
            end
        end
    end

    // SLICES
    for (genvar k = 0; k < SLICES; k++) begin : slice
        logic             dp;          // side of the code
        logic             first;       // majority at code zero
        logic [4:0]       mag;         // magnitude kept so far
        logic [WIDTH:0]   balance;     // ones minus zeros of this step's count
        logic             majority;    // balance above zero, one edge later
        logic [WIDTH-1:0] distance;    // |balance|, one edge later
        logic [WIDTH-1:0] distance_m;  // distance at m, for the last step
        logic             flag;
        logic [4:0]       tp_pins;
        logic [4:0]       tn_pins;

        logic [4:0]       bit_mask;
        logic [4:0]       kept;
        logic             take;
        logic             top;
        logic [4:0]       code_next;
        logic             dp_next;

        // Count and magnitude
        // Up or down by one: bit i toggles where every bit below it is 1 (up) or 0 (down), from
        // flags of four bits each so that no carry ripples. Both come from the count alone, and
        // q only selects between them. The magnitude reuses the down carries, since -b flips
        // every bit above the lowest 1.
        localparam int GROUPS = WIDTH / 4;   // whole groups below the top bit's group
        (* keep *) logic [GROUPS-1:0] group_ones;
        (* keep *) logic [GROUPS-1:0] group_zeros;
        (* keep *) logic [GROUPS:0]   below_ones;
        (* keep *) logic [GROUPS:0]   below_zeros;
        (* keep *) logic [WIDTH:0]    carry_up;
        (* keep *) logic [WIDTH:0]    carry_down;

        for (genvar g = 0; g <= GROUPS; g++) begin : group
            if (g == 0) begin : lowest
                assign below_ones[g] = 1'b1;
                assign below_zeros[g] = 1'b1;
            end else begin : above
                assign group_ones[g-1] = &balance[4*(g-1) +: 4];
                assign group_zeros[g-1] = ~|balance[4*(g-1) +: 4];
                assign below_ones[g] = &group_ones[g-1:0];
                assign below_zeros[g] = &group_zeros[g-1:0];
            end
        end

        for (genvar i = 0; i <= WIDTH; i++) begin : carry
            if (i % 4 == 0) begin : group_start
                assign carry_up[i] = below_ones[i/4];
                assign carry_down[i] = below_zeros[i/4];
            end else begin : in_group
                assign carry_up[i] = below_ones[i/4] && &balance[i-1:4*(i/4)];
                assign carry_down[i] = below_zeros[i/4] && ~|balance[i-1:4*(i/4)];
            end
        end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                balance  <= '0;
                majority <= 1'b0;
                distance <= '0;
            end else begin
                majority <= !balance[WIDTH] && !carry_down[WIDTH];
                distance <= balance[WIDTH-1:0] ^ ({WIDTH{balance[WIDTH]}} & ~carry_down[WIDTH-1:0]);
                if (settle)
                    balance <= '0;
                else if (phase != IDLE)
                    balance <= balance ^ (q_fall[k] ? carry_up : carry_down);
            end
        end

        assign bit_mask = 5'd1 << bit_index;
        assign kept = (majority == first) ? mag | bit_mask : mag;
        assign top = mag == 5'(TOP);
        assign take = !top && distance < distance_m;

        // Next code on the pins
        always_comb begin
            dp_next = dp;
            code_next = 5'd0;
            case (phase)
                FIRST: begin
                    dp_next = majority;
                    code_next = 5'b10000;
                end
                BITS: code_next = (bit_index == 3'd0) ? kept : kept | (bit_mask >> 1);
                LAST_M: code_next = top ? mag : mag + 5'd1;
                LAST_M1: code_next = take ? mag + 5'd1 : mag;
                default: code_next = 5'd0;
            endcase
        end

        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                dp         <= 1'b1;
                first      <= 1'b0;
                mag        <= '0;
                distance_m <= '0;
                flag       <= 1'b0;
                tp_pins    <= '1;
                tn_pins    <= '1;
            end else if (range_change) begin
                mag     <= '0;
                flag    <= 1'b0;
                tp_pins <= '1;
                tn_pins <= '1;
            end else if (begin_search) begin
                dp      <= 1'b1;
                mag     <= '0;
                flag    <= 1'b0;
                tp_pins <= '1;
                tn_pins <= '1;
            end else if (step_end) begin
                case (phase)
                    FIRST: begin
                        dp    <= majority;
                        first <= majority;
                    end
                    BITS: mag <= kept;
                    LAST_M: distance_m <= distance;
                    LAST_M1: begin
                        mag  <= code_next;
                        flag <= top;
                    end
                    default: ;
                endcase
                // The pins hold the code inverted, so no gate sits between flop and pin.
                tp_pins <= dp_next ? ~code_next : 5'b11111;
                tn_pins <= dp_next ? 5'b11111 : ~code_next;
            end
        end

        assign tpb[5*k +: 5] = tp_pins;
        assign tnb[5*k +: 5] = tn_pins;
        assign out_of_range[k] = flag;
    end

endmodule
