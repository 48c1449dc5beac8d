// SECDED decoder, 32 data bits

// Extended Hamming (39,32) code. The data bits d31..d0 sit at the Hamming
// positions that are not powers of two, check bit ck sits at position 2^k, and
// p is the overall parity bit.
//
//   codeword   bits       Hamming positions
//   [3:0]      d3..d0     7 6 5 3
//   [10:4]     d10..d4    15 down to 9
//   [25:11]    d25..d11   31 down to 17
//   [31:26]    d31..d26   38 down to 33
//   [37:32]    c5..c0     32 16 8 4 2 1
//   [38]       p          none
//
// To encode, set ck to the XOR of the data bits whose Hamming position has
// bit k set, then set p so that the XOR of all 39 bits is 0.
//
//   error                       data_out            single_error  double_error
//   none                        received data       0             0
//   one bit (any of 39)         corrected data      1             0
//   two bits                    all zero            0             1
//
// The data is cleared on a double error, so an uncorrectable word never leaves
// the decoder looking valid. A tie cell's LO output feeds the clearing muxes.

`timescale 1ns / 1ps
`default_nettype none

module secded_decoder (
    input  wire [38:0] codeword,
    output wire [31:0] data_out,
    output wire        single_error,
    output wire        double_error
);

    // Hamming positions of d31 down to d0
    localparam [191:0] POSITION = {
        6'd38, 6'd37, 6'd36, 6'd35, 6'd34, 6'd33,
        6'd31, 6'd30, 6'd29, 6'd28, 6'd27, 6'd26, 6'd25, 6'd24,
        6'd23, 6'd22, 6'd21, 6'd20, 6'd19, 6'd18, 6'd17,
        6'd15, 6'd14, 6'd13, 6'd12, 6'd11, 6'd10, 6'd9,
        6'd7,  6'd6,  6'd5,  6'd3
    };

    wire [31:0] data = codeword[31:0];
    wire        parity_error = ^codeword;
    wire [5:0]  partial [0:32];
    wire [5:0]  syndrome = partial[32];
    genvar      bit_index;

    // Form the syndrome
    assign partial[0] = codeword[37:32];
    generate
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin : accumulate
            assign partial[bit_index + 1] = partial[bit_index]
                ^ ({6{data[bit_index]}} & POSITION[6*bit_index +: 6]);
        end
    endgenerate

    // Flip the data bit that the syndrome names
    wire [31:0] corrected;
    generate
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin : correct
            assign corrected[bit_index] = data[bit_index]
                ^ (parity_error && syndrome == POSITION[6*bit_index +: 6]);
        end
    endgenerate

    // Clear the data on a double error
    wire zero;
    conb_1 tie (.HI(), .LO(zero));
    generate
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin : clear
            tgmux2_1 select (.A0(corrected[bit_index]), .A1(zero), .S(double_error), .X(data_out[bit_index]));
        end
    endgenerate

    // Classify the error
    // An odd error count whose syndrome names no position (39 to 63) cannot be
    // corrected, so it is reported as double_error and the data is cleared.
    assign single_error = parity_error && syndrome <= 6'd38;

    // Drive the select of all 32 clearing muxes, the netlist's largest fanout, from inv_4
    // The flow leaves every inverter at inv_1 by itself, because no load breaks a limit of inv_1's tables.
    wire keep_data = !(syndrome != 6'd0 && !single_error);
    inv_4 clear_drive (.A(keep_data), .Y(double_error));

endmodule

`default_nettype wire
