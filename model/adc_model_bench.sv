// Conversion list bench for the core model
`timescale 1ns / 1ps

module adc_model_bench;

    localparam real HALF = 166.667;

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

    // Conversion list
    integer total;
    real    list_vin [];
    integer list_gtrim [];
    integer list_otrim [];
    integer list_ext [];
    integer list_force_en [];
    integer list_force_d [];

    integer codes_file;
    integer codes_seen = 0;

    task automatic read_list(input string path);
        integer file;
        integer count;
        string word;
        real value;
        integer gain_code;
        integer offset_code;
        integer extended;
        integer forced;
        integer forced_value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model_bench: cannot open conversion list %s", path);
        count = $fscanf(file, "%s %d\n", word, total);
        if (count != 2 || word != "conversions" || total < 1)
            $fatal(1, "adc_model_bench: %s does not begin with 'conversions N'", path);
        list_vin = new[total];
        list_gtrim = new[total];
        list_otrim = new[total];
        list_ext = new[total];
        list_force_en = new[total];
        list_force_d = new[total];
        // $fscanf cannot assign to a dynamic array element in Icarus, so read into locals.
        for (int n = 0; n < total; n++) begin
            count = $fscanf(file, "%f %d %d %d %d %d\n", value, gain_code, offset_code,
                            extended, forced, forced_value);
            if (count != 6)
                $fatal(1, "adc_model_bench: conversion %0d of %s is not six numbers", n, path);
            list_vin[n] = value;
            list_gtrim[n] = gain_code;
            list_otrim[n] = offset_code;
            list_ext[n] = extended;
            list_force_en[n] = forced;
            list_force_d[n] = forced_value;
        end
        $fclose(file);
    endtask

    // Pins of one conversion
    // Pins change during the last phi2 of the frame before, where the sequencer reads the modes
    // at the next rising edge and the input gates track until half phase 4.
    task automatic apply(input integer n);
        if (n < total) begin
            vin = list_vin[n];
            gtrim = list_gtrim[n];
            otrim = list_otrim[n];
            ext = list_ext[n];
            force_en = list_force_en[n];
            force_d = list_force_d[n];
        end else begin
            ext = 1'b0;
            force_en = 1'b0;
            force_d = 2'b00;
        end
    endtask

    // Codes in order of completion
    always @(posedge valid) begin
        #1;
        $fdisplay(codes_file, "code %0d %0d %0d", codes_seen, dout, dout_ext);
        codes_seen++;
    end

    initial begin
        string list_path;
        string codes_path;
        if (!$value$plusargs("conversions=%s", list_path))
            $fatal(1, "adc_model_bench: no +conversions=FILE given");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "adc_model_bench: no +codes=FILE given");
        read_list(list_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "adc_model_bench: cannot write %s", codes_path);

        // Reset, released after a falling edge so that the next rising edge starts frame 0
        apply(0);
        repeat (2) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;

        // Frames back to back; the last code appears in period 1 of an idle frame
        for (int n = 0; n < total; n++) begin
            @(posedge clk);
            repeat (list_ext[n] ? 16 : 11) @(posedge clk);
            @(negedge clk);
            #1 apply(n + 1);
        end
        repeat (2) @(posedge clk);
        #5;

        $fdisplay(codes_file, "conversions %0d", codes_seen);
        $fclose(codes_file);
        $display("adc_model_bench: %0d conversions, %0d codes, %0d comparator decisions too slow",
                 total, codes_seen, core.undecided);
        $finish;
    end

endmodule
