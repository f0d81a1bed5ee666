/* Test kit library of ugli-check: leakage of two cells, with the when literals of einvp_1 in another order than the written library's. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0012000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0020000000;
            when : "A";
        }
    }
    cell ("sky130_fd_sc_hd__einvp_1") {
        leakage_power () {
            value : 0.0011295000;
            when : "TE&!A";
        }
        leakage_power () {
            value : 0.0004082000;
            when : "!TE&!A";
        }
        leakage_power () {
            value : 0.0034515000;
            when : "TE&A";
        }
    }
}
