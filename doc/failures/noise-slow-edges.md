# PFD and feedback divider: slow edges carry most of the edge jitter

The timing noise of the edges that reach the pump's switches adds 0.75 ps at ss (model, development run noise_ss2), against 0.4 ps that the plan shares between the ILFD ring, the dividers and the PFD. Each node's own noise current charges its capacitance until its crossing, so slow edges dominate. In the PFD, the RC-delayed nodes of the set path (ua and da) give 0.20 and 0.22 ps per edge and the gates after them (uq and dq) 0.59 and 0.60 ps. On the feedback side, the ILFD's first buffer inverter (buf), driven by a small swing, and the divide-by-4's retiming node (retime3) give 0.58 and 1.08 ps.

Faster edges at these nodes would remove most of it. The fix belongs to hogard_pfd, hogard_ilfd and hogard_div4 and has not been made.
