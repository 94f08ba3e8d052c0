rtl/aaric_trim_pkg.sv
rtl/aaric_dco_pkg.sv
rtl/synchronizer.sv
rtl/reset_sync.sv
rtl/window_count.sv
rtl/integral.sv
rtl/sdm.sv
rtl/band_search.sv
rtl/sequencer.sv
rtl/lock_detect.sv
rtl/registers.sv
rtl/aaric_logic.sv
