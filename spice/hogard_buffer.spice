* HOGARD output clock buffer

.subckt hogard_buffer vdd vss tank_p tank_n clk_out

* input coupling and self-bias
Xcouple_p gate_p tank_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, 5x the first-stage gate so little swing is lost
Xcouple_n gate_n tank_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches p path
Xbias_p gate_p first_p vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 20 kOhm, far above the 0.5 kOhm coupling impedance
Xbias_n gate_n first_n vss sky130_fd_pr__res_high_po_0p35 l=20 $ matches p path
Cplate_p tank_p vss 2f $ wire, MIM bottom plate and route to the tank
Cplate_n tank_n vss 2f $ wire, MIM bottom plate and route to the tank

* first stage, biased at its own trip point
* The nMOS of the first two stages are low-Vt. With standard-Vt nMOS the two stages lack gain at
* slow transistors, 1.71 V and -40 C, where the tank swings least, and mismatch then sets the duty.
Xn_first_p first_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gain at 3.2 GHz within the input load
Xp_first_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 2.5x nMOS
Xn_first_n first_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches p path
Xp_first_n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matches p path

* second stage
Xn_second_p second_p first_p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2 into the third stage, light on the first stage's output
Xp_second_p second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 2.5x nMOS
Xn_second_n second_n first_n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches p path
Xp_second_n second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ matches p path

* third stage
* No cross-coupled pair sits on the inner stages. Their edges are slow at the cold slow corner,
* and a pair there amplifies the mismatch between the paths instead of averaging it.
Xn_third_p third_p second_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout 2 into the driver
Xp_third_p third_p second_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 2.5x nMOS
Xn_third_n third_n second_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches p path
Xp_third_n third_n second_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matches p path

* pin driver and its twin
* The n path is driven to full size into a copy of the pin load, so the output pair below sees
* two equal nodes and no single-ended stage follows the last pair.
Xn_driver_p clk_out third_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ about 40 ps edges into 35 fF, outside the 5 to 7 um bin that fails at ff -40 C
Xp_driver_p clk_out third_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.7x nMOS for a faster rise
Xn_driver_n clk_twin third_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ matches p path
Xp_driver_n clk_twin third_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches p path

* output cross-coupled pair
* The pair makes clk_out switch with its twin. A duty error common to both paths then cancels,
* because every crossing of the pair is one pull-up against one pull-down.
Xn_latch_out_p clk_out clk_twin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 0.4x the driver
Xp_latch_out_p clk_out clk_twin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ 0.4x the driver
Xn_latch_out_n clk_twin clk_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches p side
Xp_latch_out_n clk_twin clk_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ matches p side

* twin load
Xtwin_load clk_twin vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, matches the ADC pin and duty monitor load on clk_out

.ends hogard_buffer
