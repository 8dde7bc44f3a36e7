// ----------------------------------------------------------------------------
// mult8_bench.sv   every registered product of mult8
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module mult8_bench;
    localparam int VECTORS = 65536;
    localparam int LATENCY = 2;

    logic        clk   = 0;
    logic        rst_n = 0;
    logic [7:0]  a     = 8'hff;
    logic [7:0]  b     = 8'hff;
    logic [15:0] p;
    logic        parity;

    mult8 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .p(p), .parity(parity));

    realtime     period  = 10.0;
    int          checked = 0;
    int          wrong   = 0;
    logic [15:0] expected [LATENCY];
    logic        parity_next     = 0;
    logic        parity_expected = 0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string text);
        $display("BENCH FAIL %s at %0t", text, $realtime);
        $fatal(1, "mult8 bench failed");
    endtask

    task automatic check_product(input logic [15:0] product);
        if (p !== product || parity !== parity_expected) begin
            wrong++;
            $display("p %h parity %b, expected %h parity %b", p, parity, product, parity_expected);
            if (wrong >= 5)
                fail("products wrong");
        end
    endtask

    task automatic check_cleared(input string when);
        if (p !== 16'h0000 || parity !== 1'b0)
            fail($sformatf("p %h parity %b %s", p, parity, when));
    endtask

    // Operands change a quarter period after the rising edge and outputs are
    // read a quarter period before the next one, away from both clock edges,
    // so a register clocked on the wrong edge shows in the product.
    task automatic next_cycle;
        @(posedge clk);
        #(period / 4);
    endtask

    // Reset is asserted between edges and checked before the next rising
    // edge, so a register that clears only on the clock is caught.
    task automatic reset_from(input logic [7:0] x, input logic [7:0] y);
        next_cycle;
        a = x;
        b = y;
        repeat (LATENCY) next_cycle;
        check_product(16'(x) * 16'(y));
        rst_n = 0;
        #(period / 8) check_cleared("after reset asserted");
        next_cycle;
        check_cleared("with reset held over an edge");
        rst_n = 1;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("period_ns=%f", period));

        fork
            forever #(period / 2) clk = ~clk;

            begin
                #((VECTORS + 100) * period);
                fail("watchdog");
            end

            // parity registers the parity of p one edge later; p is read
            // between edges, where it is steady
            forever begin
                @(negedge clk);
                parity_next = ^p;
                @(posedge clk);
                #(period / 8);
                parity_expected = parity_next;
            end
        join_none

        // reset held over three edges with both operands at ff
        repeat (3) next_cycle;
        check_cleared("in reset");
        rst_n = 1;

        // cleared operand registers give a zero product on the first edge
        next_cycle;
        check_cleared("one edge after reset");

        // every operand pair, the product two edges later
        for (int vector = 0; vector < VECTORS + LATENCY; vector++) begin
            next_cycle;
            if (vector < VECTORS)
                {b, a} = 16'(vector);
            #(period / 2);
            if (vector >= LATENCY) begin
                check_product(expected[vector % LATENCY]);
                checked++;
            end
            expected[vector % LATENCY] = a * b;
        end

        // every product bit and the parity set ahead of a reset
        reset_from(8'hff, 8'hff);
        reset_from(8'hff, 8'h02);
        reset_from(8'h07, 8'h01);

        $display("mult8: %0d products checked, %0d wrong", checked, wrong);
        if (wrong != 0)
            fail("products wrong");
        $display("BENCH PASS");
        $finish;
    end
endmodule
