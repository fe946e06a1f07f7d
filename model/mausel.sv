// Mausel real-number model

`timescale 1ns / 1ps

module mausel (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       LOWV,
    input  logic       RST_N,
    output logic [7:0] Q
);

    logic       done;
    logic       busy;
    logic       act;
    logic       we_q;
    logic [4:0] a_q;
    logic [7:0] d_q;
    logic       lowv_q;

    // Control logic, as synthesised for the macro
    mausel_ctrl control (
        .CLK   (CLK),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .LOWV  (LOWV),
        .RST_N (RST_N),
        .DONE  (done),
        .BUSY  (busy),
        .ACT   (act),
        .WE_Q  (we_q),
        .A_Q   (a_q),
        .D_Q   (d_q),
        .LOWV_Q(lowv_q)
    );

    // Timing chain, decoder, array and sense amplifiers
    mausel_core core (
        .ACT   (act),
        .WE_Q  (we_q),
        .A_Q   (a_q),
        .D_Q   (d_q),
        .LOWV_Q(lowv_q),
        .DONE  (done),
        .BUSY  (busy),
        .Q     (Q)
    );

endmodule


module mausel_core (
    input  logic       ACT,
    input  logic       WE_Q,
    input  logic [4:0] A_Q,
    input  logic [7:0] D_Q,
    input  logic       LOWV_Q,
    output logic       DONE,
    output logic       BUSY,
    output logic [7:0] Q
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 16;
    localparam int BITS = 8;
    localparam int PARAMETERS = 17;

    // Parameters, in the units their names carry
    real vdd_v;
    real i_read_ua;
    real c_bl_ff;
    real v_sense_mv;
    real sa_offset_sigma_mv;
    real i_write_ua;
    real vt_access_mv;
    real i_pullup_ua;
    real c_node_ff;
    real nbl_depth_low_pct;
    real nbl_depth_std_pct;
    real t_clk_wl_ns;
    real t_clk_sae_ns;
    real t_sae_q_ns;
    real t_clk_wl_write_ns;
    real t_wl_write_ns;
    real t_clk_done_ns;

    string names[PARAMETERS] = '{
        "vdd_v", "i_read_ua", "c_bl_ff", "v_sense_mv", "sa_offset_sigma_mv", "i_write_ua",
        "vt_access_mv", "i_pullup_ua", "c_node_ff", "nbl_depth_low_pct", "nbl_depth_std_pct",
        "t_clk_wl_ns", "t_clk_sae_ns", "t_sae_q_ns", "t_clk_wl_write_ns", "t_wl_write_ns",
        "t_clk_done_ns"
    };
    real values[PARAMETERS];
    bit given[PARAMETERS];

    // Array state, sense-amplifier offsets and the figures of the last access
    logic cells[ROWS][COLUMNS];
    real offset_mv[BITS];
    integer seed;
    real split_mv;
    real t_develop_ns;
    real t_access_ns;
    real t_flip_ns;
    real i_write_nbl_ua;
    logic write_won;
    integer reads;
    integer writes;
    integer wrong_bits;
    integer lost_writes;

    function automatic int parameter_index(string name);
        for (int index = 0; index < PARAMETERS; index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    function automatic bit blank(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && blank(text[first])) first++;
        while (last >= first && blank(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    task automatic read_parameters();
        string path;
        string line;
        string name;
        string rest;
        integer file;
        integer number;
        integer equals;
        integer index;
        real value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "mausel model: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mausel model: parameter file %s not found", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;

            // Drop the comment and blank lines
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    if (index == 0) line = "";
                    else line = line.substr(0, index - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0) continue;

            // Split name = value
            equals = -1;
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "=") begin
                    equals = index;
                    break;
                end
            if (equals < 1 || equals == line.len() - 1)
                $fatal(1, "mausel model: %s line %0d not parsed: %s", path, number, line);
            name = trim(line.substr(0, equals - 1));
            rest = trim(line.substr(equals + 1, line.len() - 1));
            if ($sscanf(rest, "%f%s", value, rest) != 1)
                $fatal(1, "mausel model: %s line %0d not parsed: %s", path, number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "mausel model: %s line %0d names an unknown parameter %s", path, number, name);
            values[index] = value;
            given[index] = 1;
        end
        $fclose(file);

        for (int index = 0; index < PARAMETERS; index++)
            if (!given[index])
                $fatal(1, "mausel model: parameter %s missing from %s", names[index], path);

        // Name the values
        vdd_v = values[0];
        i_read_ua = values[1];
        c_bl_ff = values[2];
        v_sense_mv = values[3];
        sa_offset_sigma_mv = values[4];
        i_write_ua = values[5];
        vt_access_mv = values[6];
        i_pullup_ua = values[7];
        c_node_ff = values[8];
        nbl_depth_low_pct = values[9];
        nbl_depth_std_pct = values[10];
        t_clk_wl_ns = values[11];
        t_clk_sae_ns = values[12];
        t_sae_q_ns = values[13];
        t_clk_wl_write_ns = values[14];
        t_wl_write_ns = values[15];
        t_clk_done_ns = values[16];
    endtask

    // Read the parameters, power up the array and draw the offsets
    initial begin
        DONE = 1'b0;
        reads = 0;
        writes = 0;
        wrong_bits = 0;
        lost_writes = 0;
        read_parameters();

        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // Power up the array and Q at random
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++)
                cells[row][column] = $random(seed);
        Q = $random(seed);

        // Draw one offset a sense amplifier, in microvolts since $dist_normal draws integers
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            offset_mv[bit_index] = $dist_normal(seed, 0, $rtoi(1000.0 * sa_offset_sigma_mv)) / 1000.0;
    end

    // Precharge stays off for the whole access
    // An unknown ACT counts as idle, since the macro powers up with idle control.
    always_comb BUSY = ACT === 1'b1;

    // End of access
    // ACT clears as DONE rises, and the chain clears with it.
    always @(negedge ACT) DONE <= 1'b0;

    always @(posedge ACT) begin : access
        int row;
        int leg;
        real depth;
        real overdrive_ratio;
        real i_net_ua;
        logic stored;
        real input_mv;

        DONE <= #(t_clk_done_ns) 1'b1;

        // Open the word line; the decoder samples the registered address here
        #(t_clk_wl_ns);
        row = A_Q[4:1];
        leg = A_Q[0];

        if (!WE_Q) begin
            reads++;

            // Split reached at SAE: I_read (t_SAE - t_WL) / C_BL, at most VDD
            split_mv = 1000.0 * i_read_ua * (t_clk_sae_ns - t_clk_wl_ns) / c_bl_ff;
            if (split_mv > 1000.0 * vdd_v) split_mv = 1000.0 * vdd_v;

            // Access: max(t_SAE, t_WL + C_BL dV / I_read) + t_SAQ
            t_develop_ns = c_bl_ff * (v_sense_mv / 1000.0) / i_read_ua;
            t_access_ns = t_clk_sae_ns > t_clk_wl_ns + t_develop_ns ? t_clk_sae_ns : t_clk_wl_ns + t_develop_ns;
            t_access_ns += t_sae_q_ns;

            // Sense: Q is 1 when RBL - RBLB exceeds the amplifier's offset
            // A stored 1 leaves RBL high, so the input is +split for a 1 and -split for a 0.
            for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                stored = cells[row][2 * bit_index + leg];
                input_mv = stored ? split_mv : -split_mv;
                if ((input_mv > offset_mv[bit_index]) != stored) wrong_bits++;
                Q[bit_index] <= #(t_access_ns - t_clk_wl_ns) input_mv > offset_mv[bit_index];
            end
        end else begin
            writes++;
            #(t_clk_wl_write_ns - t_clk_wl_ns);

            // Assisted drive: the line sits depth x VDD below VSS, which raises the access
            // device's overdrive from VDD - Vt to (1 + depth) VDD - Vt. The current is taken
            // linear in the overdrive, as velocity saturation leaves it: fitted so, the effective
            // Vt at tt is the same at 0.90 and 1.20 V, where a square law fits neither.
            depth = (LOWV_Q ? nbl_depth_low_pct : nbl_depth_std_pct) / 100.0;
            overdrive_ratio = ((1.0 + depth) * vdd_v - vt_access_mv / 1000.0) / (vdd_v - vt_access_mv / 1000.0);
            i_write_nbl_ua = i_write_ua * overdrive_ratio;

            // Race: the node falls to VDD/2 on I_write - I_pullup within the pulse, or holds
            i_net_ua = i_write_nbl_ua - i_pullup_ua;
            t_flip_ns = i_net_ua > 0.0 ? c_node_ff * (vdd_v / 2.0) / i_net_ua : 1.0e9;
            write_won = t_flip_ns <= t_wl_write_ns;
            if (!write_won) lost_writes++;

            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (write_won)
                    cells[row][2 * bit_index + leg] <= #(t_flip_ns) D_Q[bit_index];
        end
    end

endmodule
