// SECDED decoder testbench

`timescale 1ns / 1ps
`default_nettype none

module secded_decoder_tb;

    // Settle time in ns after each codeword, raised for a gate-level netlist
    parameter SETTLE = 10;
    parameter RANDOM_WORDS = 64;
    parameter SEED = 32'h2545f491;
    parameter REPORT_LIMIT = 10;

    localparam PATTERN_WORDS = 12;
    localparam FIRST_RANDOM = PATTERN_WORDS + 64;
    localparam WORDS = FIRST_RANDOM + RANDOM_WORDS;
    localparam SINGLE_WORDS = 16;
    localparam DOUBLE_WORDS = 6;

    reg  [38:0] codeword;
    wire [31:0] data_out;
    wire        single_error;
    wire        double_error;

    reg  [31:0] words [0:WORDS-1];
    reg  [31:0] state;
    reg  [38:0] clean;
    reg  [38:0] received;
    integer     checks;
    integer     failures;
    integer     group_start;
    integer     word;
    integer     first;
    integer     second;

    // The RTL and the gate-level netlist both define secded_decoder, so the
    // design under test is chosen by the file list given to the simulator.
    secded_decoder dut (
        .codeword    (codeword),
        .data_out    (data_out),
        .single_error(single_error),
        .double_error(double_error)
    );

    // Encode by walking the Hamming positions that are not powers of two
    function [38:0] encode;
        input [31:0] data;
        reg   [5:0]  position;
        reg   [5:0]  check;
        integer      bit_index;
        begin
            check = 6'd0;
            position = 6'd1;
            for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin
                while ((position & (position - 6'd1)) == 6'd0)
                    position = position + 6'd1;
                if (data[bit_index])
                    check = check ^ position;
                position = position + 6'd1;
            end
            encode = {^{check, data}, check, data};
        end
    endfunction

    function [31:0] xorshift;
        input [31:0] value;
        reg   [31:0] next;
        begin
            next = value ^ (value << 13);
            next = next ^ (next >> 17);
            xorshift = next ^ (next << 5);
        end
    endfunction

    task apply;
        input [38:0] word_in;
        input [31:0] expected_data;
        input        expected_single;
        input        expected_double;
        begin
            codeword = word_in;
            #SETTLE;
            checks = checks + 1;
            if (data_out !== expected_data || single_error !== expected_single
                    || double_error !== expected_double) begin
                failures = failures + 1;
                if (failures <= REPORT_LIMIT)
                    $display("mismatch: codeword %h gave data_out %h single %b double %b, expected %h %b %b",
                             word_in, data_out, single_error, double_error,
                             expected_data, expected_single, expected_double);
            end
        end
    endtask

    initial begin
        checks = 0;
        failures = 0;
        group_start = 0;
        codeword = 39'd0;

        // Fill the word list
        words[0]  = 32'h00000000;
        words[1]  = 32'hffffffff;
        words[2]  = 32'haaaaaaaa;
        words[3]  = 32'h55555555;
        words[4]  = 32'h0000ffff;
        words[5]  = 32'hffff0000;
        words[6]  = 32'h00ff00ff;
        words[7]  = 32'h0f0f0f0f;
        words[8]  = 32'h33333333;
        words[9]  = 32'h80000001;
        words[10] = 32'hdeadbeef;
        words[11] = 32'h12345678;
        for (word = 0; word < 32; word = word + 1) begin
            words[PATTERN_WORDS + word]      = 32'd1 << word;
            words[PATTERN_WORDS + 32 + word] = ~(32'd1 << word);
        end
        state = SEED;
        for (word = 0; word < RANDOM_WORDS; word = word + 1) begin
            state = xorshift(state);
            words[FIRST_RANDOM + word] = state;
        end

        // Check clean words
        for (word = 0; word < WORDS; word = word + 1)
            apply(encode(words[word]), words[word], 1'b0, 1'b0);
        $display("clean words: %0d checks, %0d failures so far", checks - group_start, failures);
        group_start = checks;

        // Check every single error on the patterns and the first random words
        for (word = 0; word < SINGLE_WORDS; word = word + 1) begin
            clean = encode(words[word < PATTERN_WORDS ? word : word - PATTERN_WORDS + FIRST_RANDOM]);
            for (first = 0; first < 39; first = first + 1)
                apply(clean ^ (39'd1 << first), clean[31:0], 1'b1, 1'b0);
        end
        $display("single errors: %0d checks, %0d failures so far", checks - group_start, failures);
        group_start = checks;

        // Check every double error on three patterns and three random words
        for (word = 0; word < DOUBLE_WORDS; word = word + 1) begin
            clean = encode(words[word < 3 ? word : word - 3 + FIRST_RANDOM]);
            for (first = 0; first < 39; first = first + 1)
                for (second = first + 1; second < 39; second = second + 1) begin
                    received = clean ^ (39'd1 << first) ^ (39'd1 << second);
                    apply(received, 32'd0, 1'b0, 1'b1);
                end
        end
        $display("double errors: %0d checks, %0d failures so far", checks - group_start, failures);

        // Report the result
        if (failures == 0) begin
            $display("PASS %0d checks", checks);
            $finish(0);
        end else begin
            $display("FAIL %0d of %0d checks", failures, checks);
            $fatal(1);
        end
    end

endmodule

`default_nettype wire
