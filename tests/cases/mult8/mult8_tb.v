// ----------------------------------------------------------------------------
// mult8_tb.v   every product of mult8 at zero delay
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module mult8_tb;
    reg         clk   = 0;
    reg         rst_n = 0;
    reg  [7:0]  a     = 0;
    reg  [7:0]  b     = 0;
    wire [15:0] product;
    wire [15:0] p;
    wire        parity;

    mult8_hybrid tree  (.a(a), .b(b), .p(product));
    mult8        block (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .p(p), .parity(parity));

    integer     vector;
    integer     tree_checked  = 0;
    integer     tree_wrong    = 0;
    integer     block_checked = 0;
    integer     block_wrong   = 0;
    reg         reset_wrong   = 0;
    reg  [15:0] expected;
    reg  [15:0] previous      = 0;

    // rising edge 4 ns after the operands, outputs read on the falling edge
    task cycle;
        begin
            #4 clk = 1;
            #5 clk = 0;
        end
    endtask

    // parity is that of p one edge earlier
    task check_block;
        begin
            block_checked = block_checked + 1;
            if (p !== expected || parity !== ^previous) begin
                block_wrong = block_wrong + 1;
                if (block_wrong <= 5)
                    $display("mult8: p %h parity %b, expected %h parity %b",
                             p, parity, expected, ^previous);
            end
            previous = expected;
        end
    endtask

    initial begin
        #5;
        if (p !== 16'h0000 || parity !== 1'b0)
            reset_wrong = 1;
        rst_n = 1;

        for (vector = 0; vector < 65536; vector = vector + 1) begin
            {b, a} = vector;
            #1;
            tree_checked = tree_checked + 1;
            if (product !== a * b) begin
                tree_wrong = tree_wrong + 1;
                if (tree_wrong <= 5)
                    $display("mult8_hybrid: %0d * %0d gives %0d", a, b, product);
            end
            cycle;
            if (vector > 0)
                check_block;
            expected = a * b;
        end
        cycle;
        check_block;

        if (reset_wrong)
            $display("mult8: reset leaves p or parity set");
        $display("mult8_hybrid: %0d products checked, %0d wrong", tree_checked, tree_wrong);
        $display("mult8: %0d products checked, %0d wrong", block_checked, block_wrong);
        if (tree_wrong || block_wrong || reset_wrong)
            $fatal(1, "mult8 products wrong");
        $finish;
    end
endmodule
