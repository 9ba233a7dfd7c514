"""Bit-exact Python references of the loop logic's RTL, one module a file."""

# RTL of dpll_logic, top first
SOURCES = ("rtl/dpll_logic.sv", "rtl/sequencer.sv", "rtl/regs.sv", "rtl/lock_detect.sv", "rtl/count_sync.sv",
           "rtl/freq_count.sv", "rtl/band_search.sv", "rtl/freq_lock.sv", "rtl/gain_trim.sv", "rtl/divider_seq.sv",
           "rtl/loop_core.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv", "rtl/tdc_decode.sv")
