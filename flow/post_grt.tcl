# the flow redefines the clock after global routing and drops its waveform, so restore the constraints
source $::env(REGCPA_SDC)
set_propagated_clock [all_clocks]
