// Reset test of calsearch, counting the output bits ever seen at x or z.
`timescale 1ns / 1ps
module reset_test;
    localparam int OUTPUTS = 168;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        fine = 1'b0;
    logic [3:0]  log2n = 4'd0;
    logic [14:0] q = '0;
    logic        cal;
    logic        fineb;
    logic [74:0] tpb;
    logic [74:0] tnb;
    logic [14:0] out_of_range;
    logic        done;

    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    calsearch dut (.*);

    always #2 clk = ~clk;

    // One q pattern a decision, so that both majorities and ties occur
    always @(posedge clk) q <= #1.5 {q[13:0], ~q[14] ^ q[3]};

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        outputs = {cal, fineb, done, tpb, tnb, out_of_range};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples++;
    endtask

    task automatic cycles(int count);
        repeat (count) begin
            @(negedge clk);
            #0.5 sample();
        end
    endtask

    initial begin
        // RESET WITH NO CLOCK EDGE
        #0.5 rst_n = 1'b0;
        #0.5 sample();
        cycles(3);
        @(posedge clk) rst_n = 1'b1;
        cycles(3);

        // A SEARCH AT LOG2N 0, THEN AT 1
        @(posedge clk) start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(90);
        log2n = 4'd1;
        @(posedge clk) start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(120);

        // FINE CHANGES, RESET IN A SEARCH
        fine = 1'b1;
        cycles(2);
        @(posedge clk) start = 1'b1;
        cycles(10);
        #0.7 rst_n = 1'b0;
        #0.5 sample();
        cycles(2);
        @(posedge clk) rst_n = 1'b1;
        start = 1'b0;
        cycles(4);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
