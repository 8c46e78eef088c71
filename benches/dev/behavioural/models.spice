* Behavioural stand-ins: shared XSPICE models

* Set every bridge and gate delay explicitly, because XSPICE defaults to 1 ns.
.model beh_adc_tank adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model beh_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.model beh_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model beh_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=60e-12 fall_delay=60e-12)
.model beh_div5 d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=80e-12 fall_delay=80e-12)
.model beh_dff d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 rise_delay=10e-12 fall_delay=10e-12)
.model beh_and d_and(rise_delay=150e-12 fall_delay=20e-12)
.model beh_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.model beh_high d_pullup
.model beh_low d_pulldown
