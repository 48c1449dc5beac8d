/* Test library for char/liberty2verilog.tcl: output Y of nand2_1 has no direction. */
library ("l2v_nodirection") {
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
    cell ("inv_1") {
        area : 3.7536;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1813;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                        "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                        "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                        "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                        "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                        "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                        "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
                        "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
                        "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
                        "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
                        "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
                        "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
                        "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
                        "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916", \
                        "0.920, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926", \
                        "0.930, 0.931, 0.932, 0.933, 0.934, 0.935, 0.936", \
                        "0.940, 0.941, 0.942, 0.943, 0.944, 0.945, 0.946", \
                        "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
                        "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966");
                }
            }
        }
    }
    cell ("nand2_1") {
        area : 5.0048;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            function : "!(A&B)";
            max_capacitance : 0.1813;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                        "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                        "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                        "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                        "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                        "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                        "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                cell_fall ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                        "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                        "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                        "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                        "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                        "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                        "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
                        "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
                        "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
                        "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
                        "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
                        "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
                        "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
                        "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916", \
                        "0.920, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926", \
                        "0.930, 0.931, 0.932, 0.933, 0.934, 0.935, 0.936", \
                        "0.940, 0.941, 0.942, 0.943, 0.944, 0.945, 0.946", \
                        "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
                        "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                        "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                        "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                        "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                        "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                        "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                        "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466");
                }
                cell_rise ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                        "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                        "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                        "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                        "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                        "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                        "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366");
                }
                fall_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.900, 0.901, 0.902, 0.903, 0.904, 0.905, 0.906", \
                        "0.910, 0.911, 0.912, 0.913, 0.914, 0.915, 0.916", \
                        "0.920, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926", \
                        "0.930, 0.931, 0.932, 0.933, 0.934, 0.935, 0.936", \
                        "0.940, 0.941, 0.942, 0.943, 0.944, 0.945, 0.946", \
                        "0.950, 0.951, 0.952, 0.953, 0.954, 0.955, 0.956", \
                        "0.960, 0.961, 0.962, 0.963, 0.964, 0.965, 0.966");
                }
                rise_transition ("del_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1813");
                    values("0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
                        "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
                        "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
                        "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
                        "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
                        "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
                        "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866");
                }
            }
        }
    }
}
