* Behavioural reference buffer and divide-by-2
.subckt hogard_refdiv vdd vss ref_in ref clk_half
aadc [ref_in] [ref_d] beh_adc
adiv ref_d half_d beh_div2
adac [ref_d half_d] [ref clk_half] beh_dac
.ends hogard_refdiv
