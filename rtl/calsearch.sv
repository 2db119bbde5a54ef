// Calibration search of the fifteen slices' trim codes, clocked on the falling edge of clk.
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
    localparam int WIDTH = 19;         // up to 2^(15 + 3) counted cycles

    typedef enum logic [2:0] {IDLE, FIRST, BITS, LAST_M, LAST_M1} phase_t;

    phase_t           phase;
    logic [2:0]       bit_index;
    logic [WIDTH-1:0] cycle;
    logic [3:0]       order;
    logic             fine_mode;
    logic             start_last;

    logic [WIDTH-1:0] n;
    logic             step_end;
    logic             range_change;
    logic             begin_search;

    // CONTROL
    assign n = (phase == LAST_M || phase == LAST_M1) ? WIDTH'(1) << (5'(order) + 5'(LAST_EXTRA))
                                                     : WIDTH'(1) << order;
    assign step_end = phase != IDLE && cycle == n;
    assign range_change = fine != fine_mode;
    assign begin_search = start && !start_last && phase == IDLE;
    assign fineb = !fine_mode;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            bit_index  <= 3'd4;
            cycle      <= '0;
            order      <= '0;
            fine_mode  <= 1'b0;
            start_last <= 1'b0;
            cal        <= 1'b0;
            done       <= 1'b0;
        end else begin
            fine_mode  <= fine;
            start_last <= start;

            if (range_change) begin
                phase <= IDLE;
                cal   <= 1'b0;
                done  <= 1'b0;
            end else if (begin_search) begin
                phase     <= FIRST;
                bit_index <= 3'd4;
                cycle     <= '0;
                order     <= log2n;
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
                cycle <= cycle + 1'b1;
            end
        end
    end

    // SLICES
    for (genvar k = 0; k < SLICES; k++) begin : slice
        logic             dp;          // side of the code
        logic             first;       // majority at code zero
        logic [4:0]       mag;         // magnitude kept so far
        logic [WIDTH:0]   balance;     // ones minus zeros of this step's count
        logic [WIDTH-1:0] distance_m;  // |balance| at m, for the last step
        logic             flag;
        logic [4:0]       tp_code;
        logic [4:0]       tn_code;

        logic [WIDTH:0]   balance_next;
        logic [WIDTH-1:0] distance;
        logic             majority;
        logic [4:0]       bit_mask;
        logic [4:0]       kept;
        logic             take;
        logic             top;
        logic [4:0]       code_next;
        logic             dp_next;

        assign balance_next = q[k] ? balance + 1'b1 : balance - 1'b1;
        assign distance = balance_next[WIDTH] ? WIDTH'(-balance_next) : balance_next[WIDTH-1:0];
        assign majority = !balance_next[WIDTH] && balance_next != '0;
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
                balance    <= '0;
                distance_m <= '0;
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
                tp_code <= dp_next ? code_next : 5'd0;
                tn_code <= dp_next ? 5'd0 : code_next;
            end else if (phase != IDLE) begin
                // The settling decision is dropped.
                balance <= (cycle == '0) ? '0 : balance_next;
            end
        end

        assign tpb[5*k +: 5] = ~tp_code;
        assign tnb[5*k +: 5] = ~tn_code;
        assign out_of_range[k] = flag;
    end

endmodule
