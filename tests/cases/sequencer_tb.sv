// Sequencer self-checking testbench
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF = 166.667;
    localparam real STROBE_DELAY = 30.0;
    localparam int FRAMES = 16;
    localparam int BOTH = 2;
    localparam int NO_DECISION = -99;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ext = 1'b0;
    logic        force_en = 1'b0;
    logic [1:0]  force_d = 2'b00;
    logic        hi = 1'b0;
    logic        lo = 1'b0;
    wire  [5:0]  en_phi1;
    wire  [10:0] en_phi2;
    wire  [9:0]  dout;
    wire         valid;
    wire  [14:0] dout_ext;

    sequencer dut (.*);

    always #(HALF) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    // Frame plan
    int plan_ext[FRAMES];
    int plan_force[FRAMES];
    int plan_force_d[FRAMES];
    int plan_decision[FRAMES][15];
    string plan_name[FRAMES];

    // Expected codes, in order of completion
    int expected_dout[$];
    int expected_ext[$];
    string expected_name[$];
    int expected_both = 0;
    int codes_seen = 0;
    bit checking_codes = 1'b0;
    bit ignoring_codes = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // Decision value of a planned entry
    function automatic int value_of(input int entry);
        return (entry == BOTH) ? 0 : entry;
    endfunction

    function automatic int forced_value(input int code);
        case (code)
            1: return 1;
            3: return -1;
            default: return 0;
        endcase
    endfunction

    // Reference codes from the decisions
    task automatic push_expected(input int frame);
        int count;
        longint total;
        longint ten;
        int d;
        count = plan_ext[frame] ? 15 : 10;
        total = 0;
        ten = 0;
        for (int k = 1; k <= 15; k++) begin
            d = 0;
            if (k <= count)
                d = value_of(plan_decision[frame][k-1]);
            if (k == 1 && plan_force[frame])
                d = forced_value(plan_force_d[frame]);
            total += d * (longint'(1) << (15 - k));
            if (k <= 10)
                ten += d * (longint'(1) << (10 - k));
        end
        expected_dout.push_back(clip((ten + 1024) >>> 1, 1023));
        expected_ext.push_back(clip((total + 32768) >>> 1, 32767));
        expected_name.push_back(plan_name[frame]);
    endtask

    function automatic int clip(input longint value, input int top);
        if (value < 0)
            return 0;
        if (value > top)
            return top;
        return int'(value);
    endfunction

    // Comparator outputs for one decision
    task automatic present(input int entry);
        fork
            begin
                #(STROBE_DELAY);
                hi = (entry == 1) || (entry == BOTH);
                lo = (entry == -1) || (entry == BOTH);
            end
        join_none
    endtask

    // Drives that clockgen forms from the enables in one half phase
    typedef struct packed {
        logic rsta, rstb, ctop, chold, trk, flip, cso, dac, ostep, orst, strobe_after;
        logic cmp, forcep, forcen;
    } drives_t;

    function automatic drives_t drives_from(input int half, input logic [5:0] e1,
                                            input logic [10:0] e2);
        drives_t d;
        d = '0;
        if (half % 2 == 0) begin
            d.rsta = e1[0];
            d.rstb = e1[1];
            d.trk = e1[2];
            d.ctop = e1[3];
            d.orst = e1[3];
            d.flip = e1[4];
            d.cso = e1[4];
            d.chold = e1[5];
            d.ostep = e1[5];
        end else begin
            d.rsta = e2[0];
            d.rstb = e2[1];
            d.trk = e2[2];
            d.ctop = e2[3];
            d.orst = e2[4];
            d.flip = e2[5];
            d.strobe_after = e2[5];
            d.cso = e2[6];
            d.dac = e2[7];
            d.ostep = e2[7];
            d.cmp = e2[8];
            d.forcep = e2[9];
            d.forcen = e2[10];
        end
        return d;
    endfunction

    // Drive table of the conversion
    function automatic drives_t drives_expected(input int half, input int last_half,
                                                input int forced, input int code);
        drives_t d;
        bit odd;
        bit a_phase;
        bit h_phase;
        odd = half % 2;
        a_phase = odd && half >= 7 && half <= last_half;
        h_phase = !odd && half >= 8 && half < last_half;
        d = '0;
        d.rsta = half <= 2;
        d.rstb = half == 3 || half == 4;
        d.ctop = half <= 7 || a_phase;
        d.chold = h_phase;
        d.trk = half <= 4;
        d.flip = half >= 5;
        d.cso = half == 5 || half == 6 || h_phase;
        d.dac = a_phase;
        d.ostep = half >= 7;
        d.orst = half <= 6;
        d.strobe_after = half == 5 || a_phase;
        d.cmp = a_phase && !(half == 7 && forced);
        d.forcep = half == 7 && forced && code == 1;
        d.forcen = half == 7 && forced && code == 3;
        return d;
    endfunction

    task automatic check_known(input string when);
        // Reduction XOR is unknown when any bit is, avoiding $isunknown in if
        // conditions, which Icarus 13 reads as true.
        if ((^{en_phi1, en_phi2, dout, valid, dout_ext}) === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output %s: en_phi1=%b en_phi2=%b dout=%b valid=%b dout_ext=%b",
                           when, en_phi1, en_phi2, dout, valid, dout_ext));
        end
    endtask

    // One conversion frame
    task automatic run_frame(input int frame, input int previous_last);
        int last_half;
        drives_t got;
        drives_t want;
        last_half = plan_ext[frame] ? 33 : 23;
        for (int half = 0; half <= last_half; half++) begin
            if (half % 2 == 0)
                @(posedge clk);
            else
                @(negedge clk);

            if (half == 0 && previous_last != NO_DECISION)
                present(previous_last);
            if (half >= 6 && half % 2 == 0)
                present(plan_decision[frame][(half - 6) / 2]);

            // Mode pins for the next frame, set during this frame's last phi2
            if (half == last_half && frame + 1 < FRAMES) begin
                ext = plan_ext[frame + 1];
                force_en = plan_force[frame + 1];
                force_d = plan_force_d[frame + 1];
            end

            got = drives_from(half, en_phi1, en_phi2);
            want = drives_expected(half, last_half, plan_force[frame], plan_force_d[frame]);
            checks++;
            if (got !== want)
                fail($sformatf("frame %0d (%s) half phase %0d: drives %b, expected %b",
                               frame, plan_name[frame], half, got, want));
        end
        push_expected(frame);
    endtask

    // Code check on every valid pulse
    always @(posedge clk) begin
        #1;
        if (valid === 1'b1 && !ignoring_codes) begin
            if (!checking_codes) begin
                fail("valid pulse without a complete frame");
            end else if (expected_dout.size() == 0) begin
                fail("valid pulse with no frame pending");
            end else begin
                int want_dout;
                int want_ext;
                string name;
                want_dout = expected_dout.pop_front();
                want_ext = expected_ext.pop_front();
                name = expected_name.pop_front();
                codes_seen++;
                if (dout !== want_dout[9:0] || dout_ext !== want_ext[14:0])
                    fail($sformatf("%s: dout %0d dout_ext %0d, expected %0d and %0d",
                                   name, dout, dout_ext, want_dout, want_ext));
                else
                    $display("code %-24s dout %4d  dout_ext %5d", name, dout, dout_ext);
            end
            @(posedge clk);
            #1;
            if (valid !== 1'b0)
                fail("valid longer than one period");
        end
    end

    // Fixed-seed pattern generator
    int unsigned pattern_state = 32'd7;

    function automatic int next_decision();
        pattern_state = pattern_state * 32'd1103515245 + 32'd12345;
        return int'((pattern_state >> 16) % 3) - 1;
    endfunction

    // Decision patterns
    task automatic fill_plan();
        for (int f = 0; f < FRAMES; f++) begin
            plan_ext[f] = 0;
            plan_force[f] = 0;
            plan_force_d[f] = 0;
            for (int k = 0; k < 15; k++)
                plan_decision[f][k] = 0;
        end

        plan_name[0] = "all zero";
        plan_name[1] = "all plus";
        for (int k = 0; k < 15; k++) plan_decision[1][k] = 1;
        plan_name[2] = "all minus";
        for (int k = 0; k < 15; k++) plan_decision[2][k] = -1;
        plan_name[3] = "plus then minus";
        plan_decision[3][0] = 1;
        for (int k = 1; k < 15; k++) plan_decision[3][k] = -1;
        plan_name[4] = "minus then plus";
        plan_decision[4][0] = -1;
        for (int k = 1; k < 15; k++) plan_decision[4][k] = 1;
        plan_name[5] = "last only";
        plan_decision[5][9] = 1;
        plan_name[6] = "both high";
        plan_decision[6][2] = BOTH;
        plan_decision[6][5] = 1;
        plan_decision[6][9] = BOTH;

        for (int f = 7; f < 10; f++) begin
            plan_name[f] = $sformatf("random %0d", f);
            for (int k = 0; k < 15; k++)
                plan_decision[f][k] = next_decision();
        end

        plan_name[10] = "extended all plus";
        plan_ext[10] = 1;
        for (int k = 0; k < 15; k++) plan_decision[10][k] = 1;
        plan_name[11] = "extended random";
        plan_ext[11] = 1;
        for (int k = 0; k < 15; k++)
            plan_decision[11][k] = next_decision();
        plan_name[12] = "forced plus";
        plan_force[12] = 1;
        plan_force_d[12] = 1;
        plan_decision[12][0] = -1;
        plan_decision[12][1] = 1;
        plan_name[13] = "forced minus extended";
        plan_force[13] = 1;
        plan_force_d[13] = 3;
        plan_ext[13] = 1;
        plan_decision[13][0] = 1;
        for (int k = 1; k < 15; k++) plan_decision[13][k] = (k % 2) ? 1 : -1;
        plan_name[14] = "forced zero";
        plan_force[14] = 1;
        plan_force_d[14] = 0;
        plan_decision[14][0] = 1;
        plan_decision[14][4] = -1;
        plan_name[15] = "after forced";
        plan_decision[15][0] = 1;
        plan_decision[15][1] = -1;
        plan_decision[15][14] = 1;

        for (int f = 0; f < FRAMES; f++) begin
            int count;
            count = plan_ext[f] ? 15 : 10;
            for (int k = 0; k < count; k++)
                if (plan_decision[f][k] == BOTH)
                    expected_both++;
        end
    endtask

    initial begin
        int last_of_frame;
        $timeformat(-9, 1, " ns", 12);
        fill_plan();

        // Reset test
        $display("reset test");
        rst_n = 1'b0;
        #1;
        check_known("during reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;
        fork
            #(2 * HALF) check_known("one period after reset");
        join_none

        // Frames
        $display("running %0d frames", FRAMES);
        ext = plan_ext[0];
        force_en = plan_force[0];
        force_d = plan_force_d[0];
        checking_codes = 1'b1;
        last_of_frame = NO_DECISION;
        for (int f = 0; f < FRAMES; f++) begin
            run_frame(f, last_of_frame);
            last_of_frame = plan_decision[f][plan_ext[f] ? 14 : 9];
            $display("frame %0d done: %s", f, plan_name[f]);
        end

        // Flush the last code with an idle frame
        ext = 1'b0;
        force_en = 1'b0;
        @(posedge clk);
        present(last_of_frame);
        repeat (3) @(posedge clk);
        #5;
        if (expected_dout.size() != 0)
            fail($sformatf("%0d codes never appeared", expected_dout.size()));
        if (dut.both_count != expected_both)
            fail($sformatf("both-high count %0d, expected %0d", dut.both_count, expected_both));

        // Reset in the middle of a frame
        $display("reset in mid-frame");
        checking_codes = 1'b0;
        repeat (5) @(posedge clk);
        #40 rst_n = 1'b0;
        #1 check_known("after reset in mid-frame");
        if (valid !== 1'b0 || en_phi1 !== 6'b00_1101 || en_phi2 !== 11'b000_0001_1101)
            fail("reset does not return to the idle state");
        #100 rst_n = 1'b1;
        #(2 * HALF) check_known("one period after the second reset");

        // No code may appear before a whole frame has run
        repeat (12) @(posedge clk);
        ignoring_codes = 1'b1;
        repeat (30) @(posedge clk);
        check_known("after the idle frames");

        $display("%0d half-phase checks, %0d codes", checks, codes_seen);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Time limit
    initial begin
        #1ms;
        fail("time limit");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
