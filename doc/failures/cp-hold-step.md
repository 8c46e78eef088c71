# Hold step above 100 mV at V_hi

With the reference stopped in lock at V_hi, vctrl ends 109 mV (tt), 122 mV (ss) and 106 mV (ff) lower once the hold has settled (schematic, pump bench), against 100 mV. Between the last reference edge and the hold, dn stays on for two fb periods. R2 drains C2 all that time while vcp falls toward the V_lo' clamp, and C1 then recharges from C2. The servo's 100 ns reference adds a few mV while it catches up. This is still open. At V_mid and V_lo the step is smaller because less current flows through R2.
