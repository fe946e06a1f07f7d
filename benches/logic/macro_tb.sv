// Control logic testbench around the model

`timescale 1ns / 1ps

// The control block's ports, reached through the model
`define CTRL dut.control

module macro_tb;

    localparam int WORDS = 32;
    localparam real STROBE_NS = 0.2;
    localparam real RELEASE_NS = 0.5;

    logic       CLK = 1'b0;
    logic       CE = 1'b0;
    logic       WE = 1'b0;
    logic [4:0] A = '0;
    logic [7:0] D = '0;
    logic       LOWV = 1'b0;
    logic       RST_N = 1'b0;
    logic [7:0] Q;

    mausel dut (.*);

    real period_ns = 10.0;
    real high_ns = 1.0;
    logic range_lowv = 1'b1;

    // Reference memory and the expectations of the access in flight
    logic [7:0] memory[WORDS];
    bit known[WORDS];
    logic [7:0] last_read;
    bit read_done = 0;
    bit pending = 0;
    bit pending_read;
    logic [4:0] pending_address;
    logic pending_lowv;
    logic lowv_held = 1'b0;
    bit idle_expected = 0;

    integer failures = 0;
    integer checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("%.3f ns: FAIL %s", $realtime, what);
    endtask

    task automatic expect_byte(input string what, input logic [7:0] got, input logic [7:0] expected);
        checks++;
        if (got !== expected) fail($sformatf("%s: expected %h, got %h", what, expected, got));
    endtask

    task automatic expect_bit(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected) fail($sformatf("%s: expected %b, got %b", what, expected, got));
    endtask

    // Hold the registers through an access
    // Take the snapshot a picosecond after ACT rises, because the registers load on the same edge.
    logic [14:0] held;
    bit watching = 0;

    always @(posedge `CTRL.ACT) begin
        #0.001;
        held = {`CTRL.A_Q, `CTRL.WE_Q, `CTRL.D_Q, `CTRL.LOWV_Q};
        watching = 1;
    end

    always @(negedge `CTRL.ACT) watching = 0;

    always @(`CTRL.A_Q or `CTRL.WE_Q or `CTRL.D_Q or `CTRL.LOWV_Q) begin
        if (watching && `CTRL.ACT === 1'b1) begin
            checks++;
            if ({`CTRL.A_Q, `CTRL.WE_Q, `CTRL.D_Q, `CTRL.LOWV_Q} !== held)
                fail($sformatf("registers changed during an access (A_Q %h, WE_Q %b, D_Q %h, LOWV_Q %b)",
                               `CTRL.A_Q, `CTRL.WE_Q, `CTRL.D_Q, `CTRL.LOWV_Q));
        end
    end

    // Check the access that ended, just before the next edge
    task automatic strobe();
        expect_bit("access ended before the next edge (ACT)", `CTRL.ACT, 1'b0);
        if (read_done) begin
            if (pending && pending_read)
                expect_byte($sformatf("read of word %0d", pending_address), Q, last_read);
            else
                expect_byte("Q held since the last read", Q, last_read);
        end
        if (idle_expected) begin
            expect_bit("WE_Q idle after reset", `CTRL.WE_Q, 1'b0);
            expect_byte("A_Q idle after reset", {3'b000, `CTRL.A_Q}, 8'h00);
            expect_byte("D_Q idle after reset", `CTRL.D_Q, 8'h00);
            expect_bit("LOWV_Q idle after reset", `CTRL.LOWV_Q, 1'b0);
            lowv_held = 1'b0;
        end else if (pending) begin
            expect_byte("A_Q sampled with the access", {3'b000, `CTRL.A_Q}, {3'b000, pending_address});
            expect_bit("WE_Q sampled with the access", `CTRL.WE_Q, !pending_read);
            if (!pending_read) expect_byte("D_Q sampled with the write", `CTRL.D_Q, memory[pending_address]);
            expect_bit("LOWV_Q sampled with the access", `CTRL.LOWV_Q, pending_lowv);
            lowv_held = pending_lowv;
        end else begin
            expect_bit("LOWV_Q held without an access", `CTRL.LOWV_Q, lowv_held);
        end
        pending = 0;
    endtask

    // One clock cycle
    // The inputs change as CLK falls, like the transistor benches' pins. With reset_at set,
    // RST_N falls that long after the edge.
    task automatic cycle(input logic ce, input logic we, input logic [4:0] address, input logic [7:0] data,
                         input logic lowv, input real reset_at = -1.0);
        CE = ce;
        WE = we;
        A = address;
        D = data;
        LOWV = lowv;
        #(period_ns - high_ns - STROBE_NS);
        strobe();
        #(STROBE_NS);

        CLK = 1'b1;
        if (ce && RST_N) begin
            pending = 1;
            pending_read = !we;
            pending_address = address;
            pending_lowv = lowv;
            if (we) begin
                memory[address] = data;
                known[address] = 1;
            end else begin
                if (!known[address]) $fatal(1, "the bench reads word %0d before writing it", address);
                last_read = memory[address];
                read_done = 1;
            end
        end
        if (reset_at >= 0.0) begin
            #(reset_at);
            RST_N = 1'b0;
            #(high_ns - reset_at);
        end else begin
            #(high_ns);
        end
        CLK = 1'b0;
    endtask

    task automatic write(input logic [4:0] address, input logic [7:0] data, input real reset_at = -1.0);
        cycle(1'b1, 1'b1, address, data, range_lowv, reset_at);
    endtask

    task automatic read(input logic [4:0] address, input real reset_at = -1.0);
        cycle(1'b1, 1'b0, address, 8'h00, range_lowv, reset_at);
    endtask

    // A cycle with CE low that would write the complement of the word, if anything
    task automatic disabled(input logic [4:0] address, input logic we = 1'b1);
        cycle(1'b0, we, address, ~memory[address], ~range_lowv);
    endtask

    function automatic logic [7:0] pattern(input int word);
        return 8'(word * 37 + 8'h5A);
    endfunction

    initial begin
        integer lowv;
        void'($value$plusargs("period=%f", period_ns));
        void'($value$plusargs("high=%f", high_ns));
        if ($value$plusargs("lowv=%d", lowv)) range_lowv = lowv[0];
        LOWV = range_lowv;
        $display("logic bench: %.1f ns cycle, CLK high %.1f ns, LOWV = %b", period_ns, high_ns, range_lowv);

        // Power up in reset
        idle_expected = 1;
        #1.0 RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        idle_expected = 0;

        // Write and read every word, then its complement
        $display("logic bench: every word, both polarities");
        for (int word = 0; word < WORDS; word++) write(5'(word), pattern(word));
        for (int word = 0; word < WORDS; word++) read(5'(word));
        for (int word = 0; word < WORDS; word++) write(5'(word), ~pattern(word));
        for (int word = WORDS - 1; word >= 0; word--) read(5'(word));

        // Disabled cycles after a read and after a write
        $display("logic bench: CE = 0 after reads and writes");
        read(5'd3);
        disabled(5'd3);
        disabled(5'd17, 1'b0);
        read(5'd3);
        write(5'd4, 8'h0F);
        disabled(5'd4);
        disabled(5'd4, 1'b0);
        read(5'd4);
        write(5'd5, 8'hF0);
        disabled(5'd5);
        write(5'd6, 8'hC3);
        disabled(5'd6, 1'b0);
        read(5'd5);
        read(5'd6);

        // LOWV between accesses
        // Writes keep the range's own LOWV, and reads and idle cycles take the other one.
        $display("logic bench: LOWV changes between accesses");
        for (int step = 0; step < 8; step++) begin
            write(5'(8 + step), 8'(8'hA5 ^ step));
            cycle(1'b1, 1'b0, 5'(8 + step), 8'h00, ~range_lowv);
            cycle(1'b0, 1'b1, 5'(8 + step), 8'hFF, step[0]);
            read(5'(8 + step));
        end

        // Reset during a write
        // RST_N falls while BUSY is high, so the write must land and the macro then idle.
        $display("logic bench: reset during a write");
        read(5'd20);
        write(5'd9, 8'h3C, RELEASE_NS);
        idle_expected = 1;
        cycle(1'b1, 1'b1, 5'd10, 8'hFF, ~range_lowv);
        cycle(1'b1, 1'b0, 5'd11, 8'h00, ~range_lowv);
        RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        idle_expected = 0;
        read(5'd9);
        read(5'd10);
        read(5'd11);

        // Reset during a read
        $display("logic bench: reset during a read");
        write(5'd12, 8'h69);
        read(5'd12, RELEASE_NS);
        idle_expected = 1;
        cycle(1'b1, 1'b0, 5'd13, 8'h00, range_lowv);
        RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        idle_expected = 0;
        read(5'd13);
        read(5'd12);

        // Reset between accesses
        $display("logic bench: reset while idle");
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        RST_N = 1'b0;
        idle_expected = 1;
        cycle(1'b1, 1'b1, 5'd14, 8'h00, range_lowv);
        RST_N = 1'b1;
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);
        idle_expected = 0;
        read(5'd14);

        // Read back the whole array
        $display("logic bench: final read of every word");
        for (int word = 0; word < WORDS; word++) read(5'(word));
        cycle(1'b0, 1'b0, 5'd0, 8'h00, range_lowv);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
