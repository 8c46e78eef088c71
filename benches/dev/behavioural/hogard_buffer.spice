* Behavioural output buffer
.subckt hogard_buffer vdd vss tank_p tank_n clk_out
aadc [tank_p] [out_d] beh_adc_tank
adac [out_d] [clk_out] beh_dac
.ends hogard_buffer
