* The cells of bench rx_sparams
* switch_core, extracted by the project
* switch_core
