* The cells of bench model
* switch_core, extracted by the project
* switch_core
