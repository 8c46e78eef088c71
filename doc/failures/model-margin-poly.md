# margin() found crossings that the sampled loop does not have

python-control's margin() on the sampled loop gain returned 1.46 MHz and 66.2 degrees for band 1 at 164 MHz at ff with a 1 kOhm R3, where the loop gain's magnitude at 1.46 MHz is 2.3 (model, development script dbg_margin on run full_ff). Its polynomial method solves for |L| = 1 on the unit circle, which the two poles at z = 1 of a type-II loop make ill-conditioned, and its fallback to a frequency grid kept the false root. The model now gives margin() the discrete system's frequency response on 3000 points from 10 kHz to 0.45 of the reference, and a bisection on the sampled gain must agree within 0.1 % and 0.1 degree, or the bench fails. On that point both give 2.745 MHz and 68.0 degrees.
