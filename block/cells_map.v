// Yosys gates onto the pusheet cells

// AND and OR take a transmission-gate mux whose select is also one data input,
// because the library has no AND or OR gate yet.
module \$_AND_ (input A, input B, output Y);
    tgmux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(A), .X(Y));
endmodule

module \$_OR_ (input A, input B, output Y);
    tgmux2_1 _TECHMAP_REPLACE_ (.A0(B), .A1(A), .S(A), .X(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
    xnor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    tgmux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_NOT_ (input A, output Y);
    inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
