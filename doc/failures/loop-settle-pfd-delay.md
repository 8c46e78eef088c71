# Settling run locked 174 ps off once the PFD's delay followed its inputs' spacing

The settling run drives the PFD from the phase model's 400 ps clk_fb ramp and moves the ramps early by the difference between the PFD's answer to the ramp and to the reference path's sharp edge, measured in an open-loop run (loop-settle-edge-timing.md). That run sent the reference 1.1 ns ahead of the feedback. With the PFD whose reset pulse is made from gates and its own RC, the PFD answered the reference 636 ps after it there, but 529 ps after it when both edges arrived together, as in lock, so the difference read -125 ps against +50 ps near lock. The settling run at tt then settled at -174.43 ps of static phase and the model differed from it by 19.16 % of the step (schematic, development runs fin_tt and slow). The open-loop run now sends the reference 100 ps ahead, about the reference path's delay, so that both edges reach the PFD together.
