# Timing case: the parasitics of the one-buffer netlist in SPEF

namespace eval ::sta_cases {
    variable spef {*SPEF "ieee 1481-1999"
*DESIGN "secded_decoder"
*DATE "none"
*VENDOR "pusheet"
*PROGRAM "timing case"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
codeword[0] I
data_out[0] O

*D_NET codeword[0] 0.002
*CONN
*P codeword[0] I
*I stage:A I
*CAP
1 codeword[0] 0.001
2 stage:A 0.001
*RES
1 codeword[0] stage:A 20
*END

*D_NET data_out[0] 0.003
*CONN
*I stage:X O
*P data_out[0] O
*CAP
1 stage:X 0.0015
2 data_out[0] 0.0015
*RES
1 stage:X data_out[0] 30
*END
}
}
