# Logic power in lock above its budget on the routed layout

OpenROAD's report_power on the routed hogard_ctrl at tt, with the extracted wires, gives 5.38 mW with every clock running at its rate in lock (clk_half 80 MHz, clk_fb 160 MHz, clk_mon 100 MHz, pclk 50 MHz), which is the power while it calibrates. Of this, 2.75 mW is in the clock trees, 2.29 mW in the registers and 0.35 mW in the logic, with every data input at OpenSTA's default activity of 0.1 a clock period and fb_state at the ILFD's rate (development runs build/dev/flow/run7 and run8, layout).

In lock, clk_mon stops with mon_en, the sequencer and the event gates are closed and the lock detector's gate opens 8 cycles in 32. report_power crashed (SIGSEGV in Power::findActivity) whenever case analysis held a clock port or a clock gate's pin, in development runs build/dev/flow/pw1 to pw4, so the bench takes the registers and clock buffers behind each stopped clock off the total instead. That leaves 1.48 mW against the plan's 1 mW: 0.46 mW on the clk_half tree with its 26 ungated registers and the seven clock gates, 0.37 mW in the clk_fb domain, 0.18 mW in the pclk domain, 0.13 mW for the lock detector's share and 0.35 mW of logic that still counts the stopped registers' fanout. The figure is an estimate from default data activity, not from a simulation of the gates, so the budget is neither shown met nor shown missed by the logic alone. The clk_fb domain and the always-running clk_half registers are where a cut would have to come from.
