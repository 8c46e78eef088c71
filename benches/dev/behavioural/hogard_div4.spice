* Behavioural divide-by-4
.subckt hogard_div4 vdd vss clk clk_fb fb_state0 fb_state1
aadc [clk] [clk_d] beh_adc
adiv0 clk_d s0 beh_div2
adiv1 s0 s1 beh_div2
adac [s1 s0 s1] [clk_fb fb_state0 fb_state1] beh_dac
.ends hogard_div4
