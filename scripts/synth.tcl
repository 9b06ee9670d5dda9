yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/seq
file mkdir $output

# Isolation, probe and tap cells are kept out of the logic.
set dont_use {}
foreach pattern {*lpflow* *probe* *tap* *fill* *decap* *diode*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top hembi_seq $root/rtl/hembi_seq.sv
hierarchy -check -top hembi_seq

# MAP
synth -top hembi_seq -flatten
select -assert-none t:\$dlatch t:\$_DLATCH_*
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# TIES AND PORT BUFFERS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert -noinit

# REPORT AND WRITE
tee -o $output/hembi_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/hembi_seq.v
