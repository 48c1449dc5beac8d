/* Test library for char/liberty2verilog.tcl with a flip-flop. CLK to Q entry (I,J) reads 0.KIJ ns; in each constraint table one entry stands out, first in some tables and last in others. */
library ("l2v_ff") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("del_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    cell ("dff_1") {
        area : 27.1728;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.003;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.01, 0.1225, 1.5");
                    values("0.151, 0.121, 0.131");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01, 0.1225, 1.5");
                    values("0.211, 0.221, 0.261");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.091, 0.081, 0.071", \
                        "0.061, 0.051, 0.041", \
                        "0.031, 0.021, 0.011");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("0.012, 0.022, 0.032", \
                        "0.042, 0.052, 0.062", \
                        "0.072, 0.082, 0.092");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.033, -0.043, -0.053", \
                        "-0.063, -0.073, -0.083", \
                        "-0.093, -0.103, -0.113");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.01, 0.1225, 1.5");
                    index_2("0.01, 0.1225, 1.5");
                    values("-0.114, -0.104, -0.094", \
                        "-0.084, -0.074, -0.064", \
                        "-0.054, -0.044, 0.014");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_7_7") {
                    index_1("0.01, 0.0231, 0.0533, 0.1225, 0.2823, 0.6509, 1.5");
                    index_2("0.0005, 0.0012, 0.0030, 0.0076, 0.0190, 0.0476, 0.1190");
                    values("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                        "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                        "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                        "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                        "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                        "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                        "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                cell_fall ("del_7_7") {
                    index_1("0.01, 0.0231, 0.0533, 0.1225, 0.2823, 0.6509, 1.5");
                    index_2("0.0005, 0.0012, 0.0030, 0.0076, 0.0190, 0.0476, 0.1190");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
            }
        }
    }
}
