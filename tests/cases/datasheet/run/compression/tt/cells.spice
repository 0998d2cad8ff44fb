* The cells of bench compression
* switch_core, extracted by the project
* switch_core
