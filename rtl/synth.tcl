yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set dont_use {}
foreach pattern {*lpflow* *probe*} {
    lappend dont_use -dont_use $pattern
}

# READ
read_liberty -lib $liberty
read_slang $::env(SEQUENCER_SOURCE) --top hs_sequencer

# MAP
synth -top hs_sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# Tcl has its own rename
yosys rename -enumerate -pattern cell% t:*

# CHECK AND WRITE
check -assert
stat -liberty $liberty
write_json $::env(SEQUENCER_JSON)
write_verilog -noattr $::env(SEQUENCER_VERILOG)
