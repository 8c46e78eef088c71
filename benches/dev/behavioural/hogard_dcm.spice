* Behavioural duty monitor, idle
.subckt hogard_dcm vdd vss dcm_en clk_out dcm_tap0 dcm_tap1 dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk dcm_out
rlow dcm_out vss 1k
.ends hogard_dcm
