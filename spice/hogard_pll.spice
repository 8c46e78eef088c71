* HOGARD synthesizer top level

.subckt hogard_pll vdd vss ref_in clk_out coil_p coil_n coil_ct en
+ band0 band1 band2 ilfd0 ilfd1 ilfd2 ilfd3 icp0 icp1 icp2 icp3
+ vctrl_force vsel0 vsel1 vsel2
+ mon_en dcm_en dcm_tap0 dcm_tap1 dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk
+ clk_half clk_fb fb_state0 fb_state1 clk_mon cp_hold dcm_out

* bias and forcing taps
xbias vdd vss en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias

* reference path
xrefdiv vdd vss ref_in ref clk_half hogard_refdiv

* phase detector, pump and filter
xpfd vdd vss ref clk_fb up upb dn dnb cp_hold hogard_pfd
xcp vdd vss en up upb dn dnb icp0 icp1 icp2 icp3 vctrl_force vtap vlo2 vhi2 ib_cp vcp hogard_cp
xfilter vcp vctrl vss hogard_filter

* oscillator
xvco vdd vss vctrl band0 band1 band2 ib_vco coil_p coil_n coil_ct hogard_vco

* feedback divider: injection-locked divide-by-5, then divide-by-4
xilfd vdd vss coil_p ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd vss ilfd_out clk_fb fb_state0 fb_state1 hogard_div4

* output clock
xbuffer vdd vss coil_p coil_n clk_out hogard_buffer

* monitors
xdiv32 vdd vss mon_en coil_n clk_mon hogard_div32
xdcm vdd vss dcm_en clk_out dcm_tap0 dcm_tap1 dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk
+ dcm_out hogard_dcm

* wire estimates between blocks
* Tank routes run about 150 um from the coil ports to the ILFD, buffer and divide-by-32 taps.
cwire_coil_p coil_p vss 10f
cwire_coil_n coil_n vss 10f
cwire_vcp vcp vss 5f
cwire_vctrl vctrl vss 5f
cwire_ref ref vss 8f
cwire_clk_fb clk_fb vss 12f
cwire_ilfd_out ilfd_out vss 6f
cwire_up up vss 3f
cwire_upb upb vss 3f
cwire_dn dn vss 3f
cwire_dnb dnb vss 3f
cwire_clk_out clk_out vss 8f
cwire_vtap vtap vss 4f
cwire_ib_cp ib_cp vss 4f
cwire_ib_vco ib_vco vss 4f
cwire_ib_ilfd ib_ilfd vss 4f

.ends hogard_pll
