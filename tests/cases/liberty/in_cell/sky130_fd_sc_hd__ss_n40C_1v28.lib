library ("sky130_fd_sc_hd__ss_n40C_1v28") {
    nom_temperature : -40.0;
    cell ("sky130_fd_sc_hd__inv_1") {
    nom_voltage : 1.2800000000;
    }
}
