// Timing case: a routed netlist of one buffer from an input to an output
module secded_decoder (codeword, data_out);
    input [0:0] codeword;
    output [0:0] data_out;

    buf_2 stage (.A(codeword[0]), .X(data_out[0]));
endmodule
