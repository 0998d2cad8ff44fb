* The cells of bench tx_sparams
* switch_core, extracted by the project
* switch_core
