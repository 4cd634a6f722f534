* step limit: 1 ns while the converter runs, the deck's maximum step from tquiet_start to tquiet_end
* The square source limits the step by its breakpoints, one every 1 ns while its control is high. It
* drives nothing but its load resistor. In power-down nothing switches, so a larger step there leaves
* every step under truncation control.
vlimit limit 0 pwl(0 1 {tquiet_start} 1 {tquiet_start+1n} 0 {tquiet_end} 0 {tquiet_end+1n} 1)
astep limit step step_limit
rstep step 0 1k
.model step_limit square(cntl_array=[0 1] freq_array=[1e3 5e8] out_low=0 out_high=1)
