// Model read access testbench

`timescale 1ns / 1ps

module access_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real HIGH_NS = 5.0;
    localparam real SETUP_NS = 0.2;

    logic       CLK = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = '0;
    logic [7:0] D = '0;
    logic       LOWV = 1'b1;
    logic       RST_N = 1'b0;
    logic [7:0] Q;

    real edge_ns;
    real change_ns;
    integer errors = 0;

    mausel dut (.*);

    always @(Q) change_ns = $realtime;

    // One clock cycle, ending just before the next edge
    // Inputs change SETUP_NS before the edge, and the caller checks Q SETUP_NS before the next one.
    task automatic cycle(input logic ce, input logic we, input logic [4:0] address, input logic [7:0] data);
        CE = ce;
        WE = we;
        A = address;
        D = data;
        #(SETUP_NS);
        CLK = 1'b1;
        edge_ns = $realtime;
        change_ns = -1.0;
        #(HIGH_NS);
        CLK = 1'b0;
        #(PERIOD_NS - HIGH_NS - SETUP_NS);
    endtask

    // Read a word and report CLK to Q under name
    task automatic timed_read(input logic [4:0] address, input logic [7:0] expected, input string name);
        cycle(1'b1, 1'b0, address, 8'h00);
        if (Q !== expected) begin
            errors++;
            $display("read of word %0d gave %h, expected %h", address, Q, expected);
        end
        $display("q_word%0d = %0d", address, Q);
        if (change_ns < edge_ns)
            $display("%s: Q did not change", name);
        else
            $display("%s = %.4f", name, change_ns - edge_ns);
    endtask

    initial begin
        integer lowv;
        if ($value$plusargs("lowv=%d", lowv)) LOWV = lowv[0];

        #1.0 RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00);

        // Write the two words, then read them so that every Q bit toggles both ways
        cycle(1'b1, 1'b1, 5'd30, 8'hFF);
        cycle(1'b1, 1'b1, 5'd31, 8'h00);
        cycle(1'b1, 1'b0, 5'd30, 8'h00);
        timed_read(5'd31, 8'h00, "t_fall_ns");
        timed_read(5'd30, 8'hFF, "t_rise_ns");

        $display("split_mv = %.3f", dut.core.split_mv);
        $display("t_access_ns = %.4f", dut.core.t_access_ns);
        $display("lost_writes = %0d", dut.core.lost_writes);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
