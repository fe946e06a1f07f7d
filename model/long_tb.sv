// Model long-sequence testbench

`timescale 1ns / 1ps

module long_tb;

    localparam int WORDS = 32;
    localparam real SETUP_NS = 0.2;

    logic       CLK = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = '0;
    logic [7:0] D = '0;
    logic       LOWV = 1'b1;
    logic       RST_N = 1'b0;
    logic [7:0] Q;

    real period_ns = 10.0;
    integer seed = 1;
    integer accesses = 10000;
    logic [7:0] expected[WORDS];
    integer reads;
    integer failures;
    integer shown = 0;

    mausel dut (.*);

    // One cycle with CLK high for half of it, ending just before the next edge
    // Inputs change SETUP_NS before the edge, and reads are checked SETUP_NS before the next one.
    task automatic cycle(input logic ce, input logic we, input logic [4:0] address, input logic [7:0] data);
        CE = ce;
        WE = we;
        A = address;
        D = data;
        #(SETUP_NS);
        CLK = 1'b1;
        #(period_ns / 2);
        CLK = 1'b0;
        #(period_ns / 2 - SETUP_NS);
    endtask

    task automatic write_word(input logic [4:0] address, input logic [7:0] data);
        cycle(1'b1, 1'b1, address, data);
        expected[address] = data;
    endtask

    // Read and compare just before the next edge
    task automatic read_word(input logic [4:0] address, input string phase);
        cycle(1'b1, 1'b0, address, 8'h00);
        reads++;
        if (Q !== expected[address]) begin
            failures++;
            if (shown < 10) $display("failure: %s read of word %0d at %.1f ns gave %h, expected %h",
                                     phase, address, $realtime, Q, expected[address]);
            shown++;
        end
    endtask

    task automatic march_element(input bit up, input bit read_first, input logic [7:0] read_value,
                                 input bit write_after, input logic [7:0] write_value);
        for (int step = 0; step < WORDS; step++) begin
            int address = up ? step : WORDS - 1 - step;
            if (read_first) begin
                if (expected[address] !== read_value) $fatal(1, "march state lost at word %0d", address);
                read_word(address, "march");
            end
            if (write_after) write_word(address, write_value);
        end
    endtask

    initial begin
        integer lowv;
        integer draw;
        integer writes;
        integer idles;
        logic [4:0] address;

        if ($value$plusargs("period_ns=%f", period_ns)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("accesses=%d", accesses)) ;
        if ($value$plusargs("lowv=%d", lowv)) LOWV = lowv[0];

        #1.0 RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00);

        // March C-: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0
        reads = 0;
        failures = 0;
        march_element(1, 0, 8'h00, 1, 8'h00);
        march_element(1, 1, 8'h00, 1, 8'hFF);
        march_element(1, 1, 8'hFF, 1, 8'h00);
        march_element(0, 1, 8'h00, 1, 8'hFF);
        march_element(0, 1, 8'hFF, 1, 8'h00);
        march_element(1, 1, 8'h00, 0, 8'h00);
        $display("march_reads = %0d", reads);
        $display("march_failures = %0d", failures);

        // Seeded random accesses: one cycle in eight with CE low, the rest half writes and half reads
        reads = 0;
        failures = 0;
        writes = 0;
        idles = 0;
        for (int count = 0; count < accesses; count++) begin
            draw = $random(seed);
            address = draw[12:8];
            if (draw[3:0] < 2) begin
                cycle(1'b0, draw[4], address, draw[23:16]);
                idles++;
            end else if (draw[4]) begin
                write_word(address, draw[23:16]);
                writes++;
            end else begin
                read_word(address, "random");
            end
        end
        $display("random_accesses = %0d", accesses);
        $display("random_reads = %0d", reads);
        $display("random_writes = %0d", writes);
        $display("random_idles = %0d", idles);
        $display("random_failures = %0d", failures);

        // Model figures behind the results
        $display("lost_writes = %0d", dut.core.lost_writes);
        $display("t_access_ns = %.4f", dut.core.t_access_ns);
        $display("split_mv = %.1f", dut.core.split_mv);
        $display("t_flip_ns = %.4f", dut.core.t_flip_ns);
        $finish;
    end

endmodule
