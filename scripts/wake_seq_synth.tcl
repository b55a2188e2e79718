# SETTINGS
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set run_dir [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : "build/wake_seq"}]

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/wake_seq.sv --top wake_seq

# MAP
yosys synth -top wake_seq -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants get their own tie cells so that no pin is wired to a rail.
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys tee -o $run_dir/wake_seq_stat.txt stat -liberty $liberty
yosys write_json $run_dir/wake_seq.json
yosys write_verilog -noattr $run_dir/wake_seq_synth.v
