// Sequencer bench around the core model
`timescale 1ns / 1ps

module adc_model_logic_tb;

    localparam real HALF = 166.667;
    localparam int FRAMES = 64;
    localparam int NO_RESET = -1;
    localparam real LSB = 1.6 / 1024.0;

    // Force codes of the plan
    localparam int FREE = 0;
    localparam int FORCE_PLUS = 1;
    localparam int FORCE_MINUS = 2;
    localparam int FORCE_ZERO = 3;

    // Comparator cases of the plan
    localparam int NOMINAL = 0;
    localparam int CROSSED = 1;
    localparam int SLOW = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ext = 1'b0;
    logic        force_en = 1'b0;
    logic [1:0]  force_d = 2'b00;
    logic [4:0]  gtrim = 5'd16;
    logic [3:0]  otrim = 4'd8;
    real         vin = 0.0;
    wire  [9:0]  dout;
    wire         valid;
    wire  [14:0] dout_ext;

    adc_core_model core (.*);

    always #(HALF) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int codes_seen = 0;

    // Frame plan
    real   plan_vin [FRAMES];
    int    plan_ext [FRAMES];
    int    plan_force [FRAMES];
    int    plan_comparator [FRAMES];
    int    plan_reset [FRAMES];
    int    plan_expect [FRAMES];
    string plan_name [FRAMES];
    int    planned = 0;

    // Expected codes, in order of completion
    int    expected_cycle [$];
    int    expected_dout [$];
    int    expected_ext [$];
    int    expected_check_ext [$];
    real   expected_vin [$];
    string expected_name [$];

    // Nominal comparator figures, read from the model after its parameters
    real nominal_hi;
    real nominal_lo;
    real nominal_window;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic add(input string name, input real value, input int extended, input int forced,
                       input int comparator, input int reset_period, input int expect_code);
        plan_name[planned] = name;
        plan_vin[planned] = value;
        plan_ext[planned] = extended;
        plan_force[planned] = forced;
        plan_comparator[planned] = comparator;
        plan_reset[planned] = reset_period;
        plan_expect[planned] = expect_code;
        planned++;
    endtask

    function automatic real centre(input int code);
        return (code - 512 + 0.5) * LSB;
    endfunction

    // Reference decision of one comparator, with the model's decision time and window
    function automatic bit decided(input real overdrive);
        real delay;
        if (overdrive <= 0.0)
            return 1'b0;
        delay = core.decision_offset + core.decision_tau * $ln(1.0 / overdrive);
        if (delay < 0.0)
            delay = 0.0;
        return delay <= core.decision_window;
    endfunction

    // Reference conversion: the ideal cyclic algorithm at gain 2 with the thresholds in use
    task automatic reference(input int frame, output int code, output int code_ext);
        real residue;
        longint ten;
        longint total;
        bit high;
        bit low;
        int d;
        residue = plan_vin[frame];
        ten = 0;
        total = 0;
        for (int k = 1; k <= 15; k++) begin
            high = decided(residue - core.threshold_hi);
            low = decided(core.threshold_lo - residue);
            d = (high && !low) ? 1 : (low && !high) ? -1 : 0;
            if (k == 1 && plan_force[frame] == FORCE_PLUS)
                d = 1;
            else if (k == 1 && plan_force[frame] == FORCE_MINUS)
                d = -1;
            else if (k == 1 && plan_force[frame] == FORCE_ZERO)
                d = 0;
            if (k <= 10)
                ten += d * (longint'(1) << (10 - k));
            total += d * (longint'(1) << (15 - k));
            residue = 2.0 * residue - d * 1.0 * core.vref + 0.0;
        end
        code = clip((ten + 1024) >>> 1, 1023);
        code_ext = clip((total + 32768) >>> 1, 32767);
    endtask

    function automatic int clip(input longint value, input int top);
        if (value < 0)
            return 0;
        if (value > top)
            return top;
        return int'(value);
    endfunction

    // Frame plan
    task automatic fill_plan();
        int unsigned state;
        real value;

        // Normal conversions across the range
        add("zero", 0.0, 0, FREE, NOMINAL, NO_RESET, -1);
        add("code 0", centre(0), 0, FREE, NOMINAL, NO_RESET, 0);
        add("code 1", centre(1), 0, FREE, NOMINAL, NO_RESET, 1);
        add("code 12", centre(12), 0, FREE, NOMINAL, NO_RESET, 12);
        add("code 255", centre(255), 0, FREE, NOMINAL, NO_RESET, 255);
        add("code 256", centre(256), 0, FREE, NOMINAL, NO_RESET, 256);
        add("code 383", centre(383), 0, FREE, NOMINAL, NO_RESET, 383);
        add("code 384", centre(384), 0, FREE, NOMINAL, NO_RESET, 384);
        add("code 511", centre(511), 0, FREE, NOMINAL, NO_RESET, 511);
        add("code 512", centre(512), 0, FREE, NOMINAL, NO_RESET, 512);
        add("code 639", centre(639), 0, FREE, NOMINAL, NO_RESET, 639);
        add("code 640", centre(640), 0, FREE, NOMINAL, NO_RESET, 640);
        add("code 767", centre(767), 0, FREE, NOMINAL, NO_RESET, 767);
        add("code 768", centre(768), 0, FREE, NOMINAL, NO_RESET, 768);
        add("code 1010", centre(1010), 0, FREE, NOMINAL, NO_RESET, 1010);
        add("code 1022", centre(1022), 0, FREE, NOMINAL, NO_RESET, 1022);
        add("code 1023", centre(1023), 0, FREE, NOMINAL, NO_RESET, 1023);

        // Over-range inputs clip
        add("over-range +0.85 V", 0.85, 0, FREE, NOMINAL, NO_RESET, 1023);
        add("over-range -0.85 V", -0.85, 0, FREE, NOMINAL, NO_RESET, 0);

        // First residue on a threshold: neither comparator decides
        add("on +Vref/4", 0.2, 0, FREE, NOMINAL, NO_RESET, -1);
        add("on -Vref/4", -0.2, 0, FREE, NOMINAL, NO_RESET, -1);

        // Fixed-seed inputs
        state = 32'd11;
        for (int n = 0; n < 8; n++) begin
            state = state * 32'd1103515245 + 32'd12345;
            value = ((state >> 8) % 32'd1000000) / 1.0e6 * 1.64 - 0.82;
            add($sformatf("random %0d", n), value, 0, FREE, NOMINAL, NO_RESET, -1);
        end

        // Extended conversions
        add("extended 0.123 V", 0.123, 1, FREE, NOMINAL, NO_RESET, -1);
        add("extended -0.5 V", -0.5, 1, FREE, NOMINAL, NO_RESET, -1);
        add("extended code 700", centre(700), 1, FREE, NOMINAL, NO_RESET, 700);
        add("normal after extended", centre(300), 0, FREE, NOMINAL, NO_RESET, 300);
        add("extended over-range", 0.85, 1, FREE, NOMINAL, NO_RESET, 1023);

        // Forced first decision, as the tester procedure uses it
        add("forced plus", 0.15, 0, FORCE_PLUS, NOMINAL, NO_RESET, -1);
        add("forced zero", 0.15, 0, FORCE_ZERO, NOMINAL, NO_RESET, -1);
        add("forced minus", -0.3, 0, FORCE_MINUS, NOMINAL, NO_RESET, -1);
        add("forced plus against", -0.1, 0, FORCE_PLUS, NOMINAL, NO_RESET, -1);
        add("forced minus against", 0.1, 0, FORCE_MINUS, NOMINAL, NO_RESET, -1);
        add("forced zero extended", 0.15, 1, FORCE_ZERO, NOMINAL, NO_RESET, -1);
        add("forced plus extended", 0.15, 1, FORCE_PLUS, NOMINAL, NO_RESET, -1);
        add("forced minus extended", -0.45, 1, FORCE_MINUS, NOMINAL, NO_RESET, -1);
        add("free after forced", centre(600), 0, FREE, NOMINAL, NO_RESET, 600);

        // Both comparators high: crossed thresholds
        add("both high at D1", 0.01, 0, FREE, CROSSED, NO_RESET, -1);
        add("both high later", 0.3, 0, FREE, CROSSED, NO_RESET, -1);
        add("both high extended", -0.27, 1, FREE, CROSSED, NO_RESET, -1);

        // Slow comparators: decisions inside the window only for a large overdrive
        add("slow comparator", 0.33, 0, FREE, SLOW, NO_RESET, -1);
        add("slow comparator extended", -0.61, 1, FREE, SLOW, NO_RESET, -1);

        // Reset in the middle of conversions
        add("before reset", centre(100), 0, FREE, NOMINAL, NO_RESET, 100);
        add("reset in period 6", centre(900), 0, FREE, NOMINAL, 6, -1);
        add("first after reset", centre(901), 0, FREE, NOMINAL, NO_RESET, 901);
        add("reset in extended period 14", -0.4, 1, FREE, NOMINAL, 14, -1);
        add("forced after reset", 0.15, 1, FORCE_PLUS, NOMINAL, NO_RESET, -1);
        add("last", centre(513), 0, FREE, NOMINAL, NO_RESET, 513);
    endtask

    // Pins of one frame, set during the last phi2 of the frame before
    task automatic apply(input int frame);
        if (frame < planned) begin
            vin = plan_vin[frame];
            ext = plan_ext[frame];
            force_en = plan_force[frame] != FREE;
            case (plan_force[frame])
                FORCE_PLUS: force_d = 2'b01;
                FORCE_MINUS: force_d = 2'b11;
                default: force_d = 2'b00;
            endcase
        end else begin
            vin = 0.0;
            ext = 1'b0;
            force_en = 1'b0;
            force_d = 2'b00;
        end
    endtask

    // Comparator case of one frame, set after its first rising edge
    // The last strobe of the frame before falls on that edge, so the change waits 1 ns.
    task automatic comparators(input int frame);
        core.threshold_hi = nominal_hi;
        core.threshold_lo = nominal_lo;
        core.decision_window = nominal_window;
        if (frame < planned && plan_comparator[frame] == CROSSED) begin
            core.threshold_hi = -0.05;
            core.threshold_lo = 0.05;
        end else if (frame < planned && plan_comparator[frame] == SLOW) begin
            core.decision_window = core.decision_offset + 0.05 * core.decision_tau;
        end
    endtask

    // Expected code of a completed frame
    task automatic expect_frame(input int frame, input int valid_cycle);
        int code;
        int code_ext;
        reference(frame, code, code_ext);
        if (plan_expect[frame] >= 0 && code != plan_expect[frame])
            fail($sformatf("%s: the reference gives %0d, not the ideal code %0d",
                           plan_name[frame], code, plan_expect[frame]));
        expected_cycle.push_back(valid_cycle);
        expected_dout.push_back(code);
        expected_ext.push_back(code_ext);
        expected_check_ext.push_back(plan_ext[frame]);
        expected_vin.push_back(plan_vin[frame]);
        expected_name.push_back(plan_name[frame]);
    endtask

    // Clock cycles, and the code check on every valid pulse
    int cycle = 0;
    logic [9:0] last_dout = '0;
    logic [14:0] last_ext = '0;
    logic last_valid = 1'b0;
    logic reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(posedge clk) begin
        cycle++;
        #1;
        checks++;
        if (valid === 1'b1) begin
            if (last_valid)
                fail("valid longer than one clock period");
            else if (expected_cycle.size() == 0)
                fail($sformatf("valid in cycle %0d with no frame pending", cycle));
            else if (expected_cycle[0] != cycle)
                fail($sformatf("valid in cycle %0d, expected in cycle %0d for %s", cycle,
                               expected_cycle[0], expected_name[0]));
            else begin
                int want;
                int want_ext;
                bit check_ext;
                real value;
                string name;
                void'(expected_cycle.pop_front());
                want = expected_dout.pop_front();
                want_ext = expected_ext.pop_front();
                check_ext = expected_check_ext.pop_front();
                value = expected_vin.pop_front();
                name = expected_name.pop_front();
                codes_seen++;
                if (dout !== want[9:0] || (check_ext && dout_ext !== want_ext[14:0]))
                    fail($sformatf("%s: dout %0d dout_ext %0d, expected %0d and %0d%s", name,
                                   dout, dout_ext, want, want_ext, check_ext ? "" : " (not checked)"));
                else
                    $display("code %-28s vin %+9.6f  dout %4d  dout_ext %5d", name, value, dout, dout_ext);
            end
        end else if (!reset_seen && (dout !== last_dout || dout_ext !== last_ext)) begin
            fail($sformatf("outputs changed in cycle %0d without valid", cycle));
        end
        if (expected_cycle.size() != 0 && expected_cycle[0] < cycle) begin
            fail($sformatf("no valid in cycle %0d for %s", expected_cycle[0], expected_name[0]));
            void'(expected_cycle.pop_front());
            void'(expected_dout.pop_front());
            void'(expected_ext.pop_front());
            void'(expected_check_ext.pop_front());
            void'(expected_vin.pop_front());
            void'(expected_name.pop_front());
        end
        if (rst_n === 1'b1)
            reset_seen = 1'b0;
        last_valid = valid;
        last_dout = dout;
        last_ext = dout_ext;
    end

    initial begin
        int start;
        int periods;
        $timeformat(-9, 1, " ns", 12);
        fill_plan();
        if (planned > FRAMES)
            $fatal(1, "plan of %0d frames is longer than %0d", planned, FRAMES);

        // The reference is the ideal converter, so the model must have ideal figures
        #0;
        if (core.gain[16] != 2.0 || core.sample_gain != 1.0 || core.vref != 0.8
            || core.first_offset[8] != 0.0 || core.cycle_offset != 0.0
            || core.noise_sample != 0.0 || core.noise_residue != 0.0 || core.noise_comparator != 0.0
            || core.settling_linear != 0.0 || core.settling_quadratic != 0.0
            || core.hold_step[0] != 0.0 || core.hold_step[1] != 0.0 || core.hold_step[2] != 0.0)
            fail("the model's parameters are not those of the ideal converter");
        nominal_hi = core.threshold_hi;
        nominal_lo = core.threshold_lo;
        nominal_window = core.decision_window;

        // Reset, released after a falling edge so that the next rising edge starts a frame
        $display("running %0d frames on the model", planned);
        apply(0);
        repeat (2) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;

        for (int frame = 0; frame < planned; frame++) begin
            @(posedge clk);
            #1;
            start = cycle;
            comparators(frame);
            periods = plan_ext[frame] ? 17 : 12;

            if (plan_reset[frame] != NO_RESET) begin
                // Reset within phi1 of the planned period; the frame gives no code
                repeat (plan_reset[frame]) @(posedge clk);
                #40 rst_n = 1'b0;
                #1;
                if (valid !== 1'b0 || core.en_phi1 !== 6'b00_1101 || core.en_phi2 !== 11'b000_0001_1101)
                    fail($sformatf("%s: reset does not return to the idle state", plan_name[frame]));
                @(negedge clk);
                #20 rst_n = 1'b1;
                apply(frame + 1);
                $display("frame %0d: %s", frame, plan_name[frame]);
                continue;
            end

            repeat (periods - 1) @(posedge clk);
            @(negedge clk);
            #1 apply(frame + 1);
            expect_frame(frame, start + periods + 1);
            $display("frame %0d: %s", frame, plan_name[frame]);
        end

        // The last code appears in period 1 of an idle frame
        @(posedge clk);
        #1 comparators(planned);
        repeat (3) @(posedge clk);
        #5;
        if (expected_cycle.size() != 0)
            fail($sformatf("%0d codes never appeared", expected_cycle.size()));

        $display("%0d frames, %0d codes checked, %0d cycle checks, %0d comparator decisions too slow",
                 planned, codes_seen, checks, core.undecided);
        $display("failures = %0d", failures);
        $finish;
    end

    // Cycle limit
    initial begin
        repeat (FRAMES * 20 + 40) @(posedge clk);
        fail("cycle limit");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
