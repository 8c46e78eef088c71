# ILFD bench: time step too small at ff on the extracted ILFD

On the extracted ILFD at ff the ilfd bench's free-running map stopped at 220 ns, on the code change from 9 to 10, with a time step too small at node sense and then at bcode3#branch, after the operating point had needed true gmin stepping (development runs fin_ilfd_x_ff and fin_ilfd_x_ff2, extracted layout). Allowing 200 Newton steps at a time point (itl4) did not help under signoff's ngspice settings. The same deck run directly in ngspice with those settings went through with method=gear, with gmin=1e-11, and with rshunt=1e12, each with code 8 within 0.2 % of the others.

The bench now ties every node to ground through 1 TOhm (`.options rshunt=1e12`), which draws under 2 pA a node. The map runs through at ff, with code 8 at 667.3 MHz and its two late windows 0.49 MHz apart (run fin_ilfd_x_ff3), and tt and ss give the same figures as before.
