yosys -import

set source $::env(SEQ_SOURCE)
set liberty $::env(SEQ_LIBERTY)
set netlist $::env(SEQ_NETLIST)

# lpflow cells need supplies of their own, and probe cells are for test access
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# cell pin directions for check
read_liberty -lib $liberty
read_slang $source --top seq
hierarchy -check -top seq
synth -top seq -flatten

# flops first, then logic
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
stat -liberty $liberty

# short names for Yosys' own nets and cells, and the blackbox cells left out
yosys rename -enumerate
select seq
write_json -selected $netlist
