// Cyclic ADC core, real-number model
`timescale 1ns / 1ps

module adc_core_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ext,
    input  logic        force_en,
    input  logic [1:0]  force_d,
    input  logic [4:0]  gtrim,
    input  logic [3:0]  otrim,
    input  real         vin,
    output logic [9:0]  dout,
    output logic        valid,
    output logic [14:0] dout_ext
);

    // Enable bits, as named in the sequencer
    localparam int P1_RSTA = 0;
    localparam int P1_RSTB = 1;
    localparam int P1_TRACK = 2;
    localparam int P1_SUM = 3;
    localparam int P1_HOLD = 5;
    localparam int P2_RSTA = 0;
    localparam int P2_RSTB = 1;
    localparam int P2_TRACK = 2;
    localparam int P2_FLIP = 5;
    localparam int P2_CSO = 6;
    localparam int P2_AMP = 7;
    localparam int P2_CMP = 8;
    localparam int P2_FORCEP = 9;
    localparam int P2_FORCEN = 10;

    // Parameters, in V and ns
    real vref;
    real sample_gain;
    real gain [0:31];
    real first_offset [0:15];
    real cycle_offset;
    real hold_step [0:2];
    real threshold_hi;
    real threshold_lo;
    real settling_linear;
    real settling_quadratic;
    real noise_sample;
    real noise_residue;
    real noise_comparator;
    real decision_tau;
    real decision_offset;
    real decision_window;

    // Comparator noise is drawn only within this many sigma of a threshold
    localparam real NOISE_REACH = 8.0;

    // Analog state
    real sampled;           // input held at the end of tracking
    real residue;           // differential output of the residue amplifier
    real dac_level;         // D of the amplify phase under way or last ended
    real hold_now;          // hold step that follows this amplify phase
    logic [1:0] decision;   // plus and minus selects of the DAC
    logic [5:0] phase1;     // phi1 set latched for the current phi1
    logic [10:0] phase2;    // phi2 set latched for the current phi2

    // Working values of the tasks
    real gain_now;
    real target;
    real step;
    real overdrive_hi;
    real overdrive_lo;
    real delay_hi;
    real delay_lo;
    real noise_reach;

    // Draws and counts
    integer seed;
    integer undecided;

    // Comparator outputs and the sequencer
    logic hi;
    logic lo;
    wire [5:0] en_phi1;
    wire [10:0] en_phi2;

    sequencer logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .ext(ext),
        .force_en(force_en),
        .force_d(force_d),
        .hi(hi),
        .lo(lo),
        .en_phi1(en_phi1),
        .en_phi2(en_phi2),
        .dout(dout),
        .valid(valid),
        .dout_ext(dout_ext)
    );

    // Parameter file
    task automatic read_parameter(input integer file, input string key, output real value);
        string found;
        integer count;
        count = $fscanf(file, "%s %f\n", found, value);
        if (count != 2)
            $fatal(1, "adc_core_model: parameter %s is missing or not a number", key);
        if (found != key)
            $fatal(1, "adc_core_model: expected parameter %s, found %s", key, found);
    endtask

    task automatic read_parameters(input string path);
        integer file;
        string key;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_core_model: cannot open parameter file %s", path);

        read_parameter(file, "vref", vref);
        read_parameter(file, "sample_gain", sample_gain);
        // An output argument into an array element crashes Icarus 13, so read into value.
        for (int code = 0; code < 32; code++) begin
            read_parameter(file, $sformatf("gain_%0d", code), value);
            gain[code] = value;
        end
        for (int code = 0; code < 16; code++) begin
            read_parameter(file, $sformatf("first_offset_mv_%0d", code), value);
            first_offset[code] = value * 1.0e-3;
        end
        read_parameter(file, "cycle_offset_mv", value);
        cycle_offset = value * 1.0e-3;
        read_parameter(file, "hold_step_mv_minus", value);
        hold_step[0] = value * 1.0e-3;
        read_parameter(file, "hold_step_mv_zero", value);
        hold_step[1] = value * 1.0e-3;
        read_parameter(file, "hold_step_mv_plus", value);
        hold_step[2] = value * 1.0e-3;
        read_parameter(file, "threshold_hi_mv", value);
        threshold_hi = value * 1.0e-3;
        read_parameter(file, "threshold_lo_mv", value);
        threshold_lo = value * 1.0e-3;
        read_parameter(file, "settling_linear", settling_linear);
        read_parameter(file, "settling_quadratic", settling_quadratic);
        read_parameter(file, "noise_sample_mv", value);
        noise_sample = value * 1.0e-3;
        read_parameter(file, "noise_residue_mv", value);
        noise_residue = value * 1.0e-3;
        read_parameter(file, "noise_comparator_mv", value);
        noise_comparator = value * 1.0e-3;
        read_parameter(file, "decision_tau_ns", decision_tau);
        read_parameter(file, "decision_offset_ns", decision_offset);
        read_parameter(file, "decision_window_ns", decision_window);

        if ($fscanf(file, "%s\n", key) != 1 || key != "end")
            $fatal(1, "adc_core_model: parameter file %s does not end after decision_window_ns", path);
        $fclose(file);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "adc_core_model: no +model_parameters=FILE given");
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "adc_core_model: no +model_seed=N given");
        read_parameters(path);

        noise_reach = NOISE_REACH * noise_comparator;
        sampled = 0.0;
        residue = 0.0;
        dac_level = 0.0;
        hold_now = 0.0;
        phase1 = '0;
        phase2 = '0;
        undecided = 0;
        hi = 1'b0;
        lo = 1'b0;
    end

    // Standard normal draw
    // $dist_normal returns an integer, so it draws in millionths. A draw is one of the
    // costliest steps in Icarus, so no draw is made for a noise of zero. The tasks and
    // functions below are static, as Icarus spends more on every variable of automatic ones.
    function real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Sample at the end of tracking
    task sample();
        sampled = sample_gain * vin;
        if (noise_sample > 0.0)
            sampled = sampled + noise_sample * normal();
    endtask

    // Residue of one amplify phase
    // r(k) = G r(k-1) - D(k) Gdac Vref + offset, with Gdac = G - 1 as G = 1 + Cs / (Cf + Ctrim).
    // The first offset goes to the amplify phase in which the offset-trim units leave vcm,
    // which is A1, as they were held there in the phi1 before.
    task amplify();
        gain_now = gain[gtrim];
        target = gain_now * residue - dac_level * (gain_now - 1.0) * vref
                 + (phase1[P1_SUM] ? first_offset[otrim] : cycle_offset);

        // Unsettled share of the step, step (a + b |step|)
        step = target - residue;
        residue = target - step * (settling_linear + settling_quadratic * (step < 0.0 ? -step : step));
        if (noise_residue > 0.0)
            residue = residue + noise_residue * normal();
    endtask

    // Decision time of one comparator, t = offset + tau ln(1 V / |overdrive|)
    // The formula turns negative above exp(offset / tau) volts of overdrive, so it stops at zero.
    function real decision_time(input real overdrive);
        decision_time = decision_offset
                        + decision_tau * $ln(1.0 / (overdrive < 0.0 ? -overdrive : overdrive));
        if (decision_time < 0.0)
            decision_time = 0.0;
    endfunction

    // Comparator strobe at the end of a phi2
    // Each output moves to its new decision at the decision time, as the comparator's SR latch
    // does, and one that has not decided within the window ends low. An output that is low
    // and stays low needs no decision time. A draw turns a decision more than NOISE_REACH
    // sigma from the threshold with a chance of about 1e-15, so none is made there, and the
    // decision time there takes the overdrive without noise.
    task strobe();
        overdrive_hi = residue - threshold_hi;
        overdrive_lo = threshold_lo - residue;
        if (noise_comparator > 0.0) begin
            if (overdrive_hi < noise_reach && overdrive_hi > -noise_reach)
                overdrive_hi = overdrive_hi + noise_comparator * normal();
            if (overdrive_lo < noise_reach && overdrive_lo > -noise_reach)
                overdrive_lo = overdrive_lo + noise_comparator * normal();
        end

        if (overdrive_hi > 0.0 || hi) begin
            delay_hi = decision_time(overdrive_hi);
            if (delay_hi > decision_window) begin
                hi <= #(decision_window) 1'b0;
                if (overdrive_hi > 0.0)
                    undecided++;
            end else if ((overdrive_hi > 0.0) != hi) begin
                hi <= #(delay_hi) (overdrive_hi > 0.0);
            end
        end
        if (overdrive_lo > 0.0 || lo) begin
            delay_lo = decision_time(overdrive_lo);
            if (delay_lo > decision_window) begin
                lo <= #(decision_window) 1'b0;
                if (overdrive_lo > 0.0)
                    undecided++;
            end else if ((overdrive_lo > 0.0) != lo) begin
                lo <= #(delay_lo) (overdrive_lo > 0.0);
            end
        end
    endtask

    // Start of phi1 (rising clock edge)
    // phase2 still holds the set of the phi2 that has just ended.
    always @(posedge clk) begin
        if (phase2[P2_FLIP])
            strobe();
        if (phase2[P2_TRACK] && !en_phi1[P1_TRACK])
            sample();

        // Hold after an amplify phase, or reset
        phase1 = en_phi1;
        if (phase1[P1_HOLD] && phase2[P2_AMP])
            residue = residue + hold_now;
        else if (phase1[P1_RSTA] || phase1[P1_RSTB])
            residue = 0.0;
    end

    // Start of phi2 (falling clock edge)
    // phase1 still holds the set of the phi1 that has just ended. The clockgen latches the
    // decision for the DAC at the end of phi1, as the sequencer does.
    always @(negedge clk) begin
        if (phase1[P1_TRACK] && !en_phi2[P2_TRACK])
            sample();

        // Amplify with the DAC at D, flip the held input onto the output, or reset
        phase2 = en_phi2;
        if (phase2[P2_AMP]) begin
            decision = phase2[P2_CMP] ? {hi, lo} : {phase2[P2_FORCEP], phase2[P2_FORCEN]};
            case (decision)
                2'b10: begin dac_level = 1.0; hold_now = hold_step[2]; end
                2'b01: begin dac_level = -1.0; hold_now = hold_step[0]; end
                default: begin dac_level = 0.0; hold_now = hold_step[1]; end
            endcase
            amplify();
        end else if (phase2[P2_FLIP] && phase2[P2_CSO]) begin
            residue = sampled;
        end else if (phase2[P2_RSTA] || phase2[P2_RSTB]) begin
            residue = 0.0;
        end
    end

endmodule
