* Behavioural ILFD: ideal divide-by-5 of the tank zero crossings
.subckt hogard_ilfd vdd vss inj ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out
aadc [inj] [inj_d] beh_adc_tank
adiv inj_d out_d beh_div5
adac [out_d] [ilfd_out] beh_dac
* load the DAC reference as the ILFD input would
rdac ib_ilfd vdd 20k
.ends hogard_ilfd
