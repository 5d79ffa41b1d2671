library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : 25.0;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
    }
}
