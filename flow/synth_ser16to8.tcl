# Yosys synthesis of ser16to8 onto the ASAP7 regular-threshold cells at TT
yosys -import

set lib_dir $::env(ASAP7_LIB_DIR)
set out_dir $::env(RTL_BUILD_DIR)

# Typical corner set of the stock flow
set libs [list \
  $lib_dir/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz \
  $lib_dir/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz \
  $lib_dir/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz \
  $lib_dir/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib \
  $lib_dir/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz]
set seq_lib $lib_dir/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib

set lib_args {}
foreach lib $libs {
  read_liberty -lib $lib
  lappend lib_args -liberty $lib
}
set constr $out_dir/ser16to8_abc.constr
set handle [open $constr w]
puts $handle "set_driving_cell BUFx2_ASAP7_75t_R"
puts $handle "set_load 2.0"
close $handle

set dont_use_args {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
  lappend dont_use_args -dont_use $pattern
}

# Elaborate
read_verilog -sv rtl/ser16to8.sv
hierarchy -check -top ser16to8
synth -top ser16to8 -flatten

# Flops, then logic
dfflibmap -liberty $seq_lib {*}$dont_use_args
opt
setundef -zero
abc {*}$lib_args {*}$dont_use_args -D 250 -constr $constr
splitnets
opt_clean -purge

# Tie cells and checks
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge
check -assert -mapped
tee -o $out_dir/ser16to8_stat.txt stat {*}$lib_args

write_verilog -noattr -noexpr $out_dir/ser16to8_syn.v
