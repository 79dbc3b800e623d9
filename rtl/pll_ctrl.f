rtl/pll_sync.sv
rtl/pll_reset_sync.sv
rtl/pll_ratio.sv
rtl/pll_counter.sv
rtl/pll_band_search.sv
rtl/pll_trim.sv
rtl/pll_lock.sv
rtl/pll_sequencer.sv
rtl/pll_regs.sv
rtl/pll_integral.sv
rtl/pll_ctrl.sv
