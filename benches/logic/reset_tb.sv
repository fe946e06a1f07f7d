// Control logic reset test

`timescale 1ns / 1ps

module reset_tb;

    logic       CLK;
    logic       CE;
    logic       WE;
    logic [4:0] A;
    logic [7:0] D;
    logic       LOWV;
    logic       RST_N;
    logic       DONE;
    logic       BUSY;
    logic       ACT;
    logic       WE_Q;
    logic [4:0] A_Q;
    logic [7:0] D_Q;
    logic       LOWV_Q;

    mausel_ctrl dut (.*);

    task automatic count_unknown(input string name, input logic [7:0] value, input int width, inout int unknown);
        for (int index = 0; index < width; index++)
            if ($isunknown(value[index])) begin
                unknown++;
                $display("%.3f ns: unknown %s[%0d] = %b", $realtime, name, index, value[index]);
            end
    endtask

    initial begin
        int unknown;
        unknown = 0;

        // Drive every input unknown
        {CLK, CE, WE, A, D, LOWV, RST_N, DONE, BUSY} = 'x;
        #20.0;

        // Assert reset
        // The timing block is idle by the time the reset matters, so DONE and BUSY go low with
        // RST_N. The clock and the pins stay unknown through the reset.
        RST_N = 1'b0;
        DONE = 1'b0;
        BUSY = 1'b0;
        #20.0;

        // Release with known inputs
        {CLK, CE, WE, A, D, LOWV} = '0;
        #5.0 RST_N = 1'b1;

        // Clock idle cycles
        repeat (3) begin
            #5.0 CLK = 1'b1;
            #5.0 CLK = 1'b0;
        end

        count_unknown("ACT", 8'(ACT), 1, unknown);
        count_unknown("WE_Q", 8'(WE_Q), 1, unknown);
        count_unknown("A_Q", 8'(A_Q), 5, unknown);
        count_unknown("D_Q", D_Q, 8, unknown);
        count_unknown("LOWV_Q", 8'(LOWV_Q), 1, unknown);
        $display("output_bits = 16");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
