rtl/tx_digital_pkg.sv
rtl/tx_presets_pkg.sv
rtl/tx_sync.sv
rtl/tx_search.sv
rtl/tx_prbs7_gen.sv
rtl/tx_prbs7_check.sv
rtl/tx_regs.sv
rtl/tx_cal_seq.sv
rtl/ser16to8.sv
rtl/tx_digital.sv
