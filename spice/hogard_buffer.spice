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
Xn_first_p first_p gate_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gain at 3.2 GHz within the input load
Xp_first_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 2.5x nMOS for a mid-rail trip point
Xn_first_n first_n gate_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches p path
Xp_first_n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matches p path

* second stage
Xn_second_p second_p first_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout about 3 into the third stage and pair
Xp_second_p second_p first_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.75 nf=2 ad=0.5437 as=1.087 pd=4.33 ps=8.66 $ 2.5x nMOS
Xn_second_n second_n first_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches p path
Xp_second_n second_n first_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.75 nf=2 ad=0.5437 as=1.087 pd=4.33 ps=8.66 $ matches p path

* second-stage cross-coupled pair
* Each pair makes a p-path node switch with its n-path twin. A duty error common to both paths
* then cancels, because every crossing of the pair is one pull-up against one pull-down.
Xn_latch2_p second_p second_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the stage, strong enough to pull edges together, too weak to hold state
Xp_latch2_p second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.9 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ half the stage
Xn_latch2_n second_n second_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches p side
Xp_latch2_n second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.9 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ matches p side

* third stage
Xn_third_p third_p second_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fanout about 3 into the driver and output pair
Xp_third_p third_p second_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ 2.5x nMOS
Xn_third_n third_n second_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches p path
Xp_third_n third_n second_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ matches p path

* third-stage cross-coupled pair
Xn_latch3_p third_p third_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the stage
Xp_latch3_p third_p third_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.8 nf=2 ad=0.551 as=1.102 pd=4.38 ps=8.76 $ half the stage
Xn_latch3_n third_n third_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches p side
Xp_latch3_n third_n third_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.8 nf=2 ad=0.551 as=1.102 pd=4.38 ps=8.76 $ matches p side

* pin driver and its twin
* The n path is driven to full size into a copy of the pin load, so the output pair below sees
* two equal nodes and no single-ended stage follows the last pair.
Xn_driver_p clk_out third_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ about 40 ps edges into 35 fF, outside the 5 to 7 um bin that fails at ff -40 C
Xp_driver_p clk_out third_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 2.4x nMOS
Xn_driver_n clk_twin third_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ matches p path
Xp_driver_n clk_twin third_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ matches p path

* output cross-coupled pair
Xn_latch_out_p clk_out clk_twin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 0.4x the driver
Xp_latch_out_p clk_out clk_twin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ 0.4x the driver
Xn_latch_out_n clk_twin clk_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches p side
Xp_latch_out_n clk_twin clk_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ matches p side

* twin load
Xtwin_load clk_twin vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, matches the ADC pin and duty monitor load on clk_out

.ends hogard_buffer
