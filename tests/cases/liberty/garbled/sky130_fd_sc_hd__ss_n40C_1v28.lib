library ("sky130_fd_sc_hd__ss_n40C_1v28") {
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : -40.0;
    nom_voltage : 1.2x8;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
    }
}
