/* Test library for char/bias.tcl. Entry (I,J) of cell_rise reads 1.IJ, on 2 transitions by 3 loads, and the second row of cell_fall is one value short. */
library ("bias_table") {
    cell ("two_by_three") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1812840000");
                    values("1.0000000000, 1.0100000000, 1.0200000000", \
                        "1.1000000000, 1.1100000000, 1.1200000000");
                }
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1812840000");
                    values("2.0000000000, 2.0100000000, 2.0200000000", \
                        "2.1000000000, 2.1100000000");
                }
            }
        }
    }
}
