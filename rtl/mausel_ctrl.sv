// Mausel control logic

module mausel_ctrl (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       LOWV,
    input  logic       RST_N,
    input  logic       DONE,
    input  logic       BUSY,
    output logic       ACT,
    output logic       WE_Q,
    output logic [4:0] A_Q,
    output logic [7:0] D_Q,
    output logic       LOWV_Q
);

    logic gate;
    logic gclk_gate;
    logic gclk;
    logic data_gate;
    logic dclk_gate;
    logic dclk;
    logic act_clear;
    logic reg_reset;

    // Gate the clock
    // The kit cell latches GATE while CLK is low, so an edge with CE or RST_N low gives no GCLK.
    assign gate = CE & RST_N;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk_gate),
        .CLK (CLK),
        .GATE(gate)
    );

    // Buffer the gated clock
    // The clock gate alone reached only 0.67 V on sixteen flip-flops before a 1.0 ns CLK
    // pulse ended at ss, 0.85 V, 0 C, and no access started. A buf_2 serves each group of eight.
    sg13g2_buf_2 clock_buffer (
        .X(gclk),
        .A(gclk_gate)
    );

    // Gate the data clock on writes only
    // Reads never use D_Q, so its eight flip-flops stay unclocked and keep the last written byte.
    assign data_gate = CE & RST_N & WE;

    sg13g2_lgcp_1 data_clock_gate (
        .GCLK(dclk_gate),
        .CLK (CLK),
        .GATE(data_gate)
    );

    sg13g2_buf_2 data_clock_buffer (
        .X(dclk),
        .A(dclk_gate)
    );

    // Hold reset off during an access
    // A reset that arrives while BUSY is high waits for the end of the access, so the open word
    // line never moves to another row.
    assign reg_reset = ~RST_N & ~BUSY;
    assign act_clear = DONE | reg_reset;

    // Start the access
    always_ff @(posedge gclk or posedge act_clear) begin
        if (act_clear) ACT <= 1'b0;
        else ACT <= 1'b1;
    end

    // Register the inputs
    always_ff @(posedge gclk or posedge reg_reset) begin
        if (reg_reset) begin
            WE_Q   <= 1'b0;
            A_Q    <= '0;
            LOWV_Q <= 1'b0;
        end else begin
            WE_Q   <= WE;
            A_Q    <= A;
            LOWV_Q <= LOWV;
        end
    end

    always_ff @(posedge dclk or posedge reg_reset) begin
        if (reg_reset) D_Q <= '0;
        else D_Q <= D;
    end

endmodule
