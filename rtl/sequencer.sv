// Cyclic ADC sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ext,
    input  logic        force_en,
    input  logic [1:0]  force_d,
    input  logic        hi,
    input  logic        lo,
    output logic [5:0]  en_phi1,
    output logic [10:0] en_phi2,
    output logic [9:0]  dout,
    output logic        valid,
    output logic [14:0] dout_ext
);

    localparam logic [4:0] LAST_NORMAL = 5'd11;
    localparam logic [4:0] LAST_EXTENDED = 5'd16;

    // Phase enable bits, phi1 set (even half phases)
    localparam int P1_RSTA = 0;
    localparam int P1_RSTB = 1;
    localparam int P1_TRACK = 2;
    localparam int P1_SUM = 3;
    localparam int P1_FLIP = 4;
    localparam int P1_HOLD = 5;

    // Phase enable bits, phi2 set (odd half phases)
    localparam int P2_RSTA = 0;
    localparam int P2_RSTB = 1;
    localparam int P2_TRACK = 2;
    localparam int P2_SUM = 3;
    localparam int P2_ORST = 4;
    localparam int P2_FLIP = 5;
    localparam int P2_CSO = 6;
    localparam int P2_AMP = 7;
    localparam int P2_CMP = 8;
    localparam int P2_FORCEP = 9;
    localparam int P2_FORCEN = 10;

    // Idle state: RST-a, as in half phases 0 and 1
    localparam logic [5:0] IDLE_PHI1 = 6'b00_1101;
    localparam logic [10:0] IDLE_PHI2 = 11'b000_0001_1101;

    logic [4:0]  period;
    logic        running;
    logic        frame_done;
    logic        frame_extended;
    logic        done_extended;
    logic        frame_forced;
    logic [1:0]  frame_force_d;
    logic [4:0]  last_period;
    logic [4:0]  next_period;

    logic signed [16:0] sum;
    logic signed [16:0] sum_first;
    logic signed [16:0] sum_next;
    logic signed [16:0] sum_ten;
    logic signed [1:0]  decision;
    logic signed [1:0]  forced_decision;
    logic [7:0]  both_count;      // decisions with hi and lo both high, for the testbench
    logic        capture;

    assign last_period = frame_extended ? LAST_EXTENDED : LAST_NORMAL;
    assign next_period = (period == last_period) ? 5'd0 : period + 5'd1;

    // Phi1 set for an even half phase
    function automatic logic [5:0] phi1_set(input logic [5:0] half);
        logic [5:0] set;
        set = '0;
        set[P1_RSTA] = (half == 6'd0) || (half == 6'd2);
        set[P1_RSTB] = (half == 6'd4);
        set[P1_TRACK] = (half <= 6'd4);
        set[P1_SUM] = (half <= 6'd6);
        set[P1_FLIP] = (half >= 6'd6);
        set[P1_HOLD] = (half >= 6'd8);
        return set;
    endfunction

    // Phi2 set for an odd half phase
    function automatic logic [10:0] phi2_set(input logic [5:0] half, input logic forced,
                                             input logic [1:0] value);
        logic [10:0] set;
        logic first;
        set = '0;
        first = (half == 6'd7) && forced;
        set[P2_RSTA] = (half == 6'd1);
        set[P2_RSTB] = (half == 6'd3);
        set[P2_TRACK] = (half <= 6'd3);
        set[P2_SUM] = 1'b1;
        set[P2_ORST] = (half <= 6'd5);
        set[P2_FLIP] = (half >= 6'd5);
        set[P2_CSO] = (half == 6'd5);
        set[P2_AMP] = (half >= 6'd7);
        set[P2_CMP] = (half >= 6'd7) && !first;
        set[P2_FORCEP] = first && (value == 2'b01);
        set[P2_FORCEN] = first && (value == 2'b11);
        return set;
    endfunction

    // Period counter: half phase 2 period is phi1, 2 period + 1 is phi2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period <= LAST_NORMAL;
            running <= 1'b0;
            frame_done <= 1'b0;
            frame_extended <= 1'b0;
            done_extended <= 1'b0;
            frame_forced <= 1'b0;
            frame_force_d <= 2'b00;
        end else begin
            period <= next_period;
            if (period == last_period) begin
                running <= 1'b1;
                frame_done <= running;
                done_extended <= frame_extended;
                frame_extended <= ext;
                frame_forced <= force_en;
                frame_force_d <= force_d;
            end
        end
    end

    // Phi2 set for the coming phi2, changed on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            en_phi2 <= IDLE_PHI2;
        else if (period == last_period)
            en_phi2 <= phi2_set(6'd1, force_en, force_d);
        else
            en_phi2 <= phi2_set({next_period, 1'b1}, frame_forced, frame_force_d);
    end

    // Phi1 set for the coming phi1, changed on the falling edge
    // Note that this change comes before phi1 has fallen. It cannot reach a drive,
    // because clockgen latches the set only while phi2 is high.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            en_phi1 <= IDLE_PHI1;
        else if (period == last_period)
            en_phi1 <= phi1_set(6'd0);
        else
            en_phi1 <= phi1_set({period, 1'b0} + 6'd2);
    end

    // Comparator decision
    always_comb begin
        if (hi && !lo)
            decision = 2'sd1;
        else if (lo && !hi)
            decision = -2'sd1;
        else
            decision = 2'sd0;
    end

    // Forced first decision
    always_comb begin
        case (frame_force_d)
            2'b01: forced_decision = 2'sd1;
            2'b11: forced_decision = -2'sd1;
            default: forced_decision = 2'sd0;
        endcase
    end

    assign sum_first = frame_forced ? {{15{forced_decision[1]}}, forced_decision}
                                    : {{15{decision[1]}}, decision};
    assign sum_next = (sum <<< 1) + {{15{decision[1]}}, decision};

    // Decision registers on the falling edge, at the end of phi1
    // D1 is taken in period 3 (half phase 6), and the last decision of a frame
    // in period 0 of the next one.
    assign capture = (period >= 5'd3) || (period == 5'd0 && frame_done);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum <= '0;
            both_count <= '0;
        end else if (capture) begin
            sum <= (period == 5'd3) ? sum_first : sum_next;
            if (hi && lo && both_count != 8'hff)
                both_count <= both_count + 8'd1;
        end
    end

    // Snapshot after ten decisions
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sum_ten <= '0;
        else if (period == 5'd12 || (period == 5'd0 && frame_done && !done_extended))
            sum_ten <= sum_next;
    end

    // Code assembly at the start of period 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= '0;
            dout_ext <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (period == 5'd0 && frame_done) begin
                dout <= code_ten(sum_ten);
                dout_ext <= code_fifteen(done_extended ? sum : (sum_ten <<< 5));
                valid <= 1'b1;
            end
        end
    end

    function automatic logic [9:0] code_ten(input logic signed [16:0] total);
        logic signed [17:0] shifted;
        shifted = ($signed({total[16], total}) + 18'sd1024) >>> 1;
        if (shifted < 0)
            return 10'd0;
        else if (shifted > 18'sd1023)
            return 10'd1023;
        else
            return shifted[9:0];
    endfunction

    function automatic logic [14:0] code_fifteen(input logic signed [16:0] total);
        logic signed [17:0] shifted;
        shifted = ($signed({total[16], total}) + 18'sd32768) >>> 1;
        if (shifted < 0)
            return 15'd0;
        else if (shifted > 18'sd32767)
            return 15'd32767;
        else
            return shifted[14:0];
    endfunction

endmodule

// Co-simulation wrapper for ngspice d_cosim
// Note that the Icarus interface of d_cosim keeps neither a wide port (its
// masks are 32 bits) nor, as the tool notes warn, a reliable port order, so
// inputs travel in one vector and outputs in two of at most 32 bits.
module sequencer_cosim (
    input  logic [7:0]  pins_in,
    output logic [16:0] enables,
    output logic [25:0] code
);

    // d_cosim sets every input to 0 before the logic starts, so a reset held
    // from time 0 makes no falling edge; this term makes one 1 ns in.
    logic startup;
    initial begin
        startup = 1'b1;
        #1 startup = 1'b0;
    end

    sequencer core (
        .clk(pins_in[0]),
        .rst_n(pins_in[1] | startup),
        .ext(pins_in[2]),
        .force_en(pins_in[3]),
        .force_d(pins_in[5:4]),
        .hi(pins_in[6]),
        .lo(pins_in[7]),
        .en_phi1(enables[5:0]),
        .en_phi2(enables[16:6]),
        .dout(code[9:0]),
        .valid(code[10]),
        .dout_ext(code[25:11])
    );

endmodule
