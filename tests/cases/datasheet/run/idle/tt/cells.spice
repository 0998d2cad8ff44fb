* The cells of bench idle
* switch_core
