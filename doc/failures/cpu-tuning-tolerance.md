# A looser tolerance on the tuning runs moved the loop bench's settling run

A relative tolerance of 3e-3 on the model's tuning runs moved band 4's five tuning points at tt by at most 15 kHz and cut the run's Newton iterations by 5.2 % (42351 to 40139, schematic, development runs tu_tt_base and tu_tt_rel of the cpu run folder). The deck's analysis time fell from 54.5 to 41.8 s, but the same deck's time moves by a quarter with the machine's load, so only the iteration count measures the saving. With the tolerance in both benches, the model bench printed the same figures within one unit of their last digit at tt, ss and ff (development runs a_model_tt, a_model_ss and a_model_ff against b_model_tt, b_model_ss and b_model_ff).

The loop bench's settling run did not hold still. Its phase model takes the tuning law, the fitted lag and the ILFD's pole to six digits, and the pole's fitting range follows the law, so the 15 kHz reached the deck as changes in the fifth and sixth digits. At ff the PFD's slow-edge shift read 22.56 ps against 20.02 ps, the feedback after the 1 ns step moved by up to 23 ps at 73 ns, and agreement_pct read 5.32 % against 2.89 % (development runs a_loop_ff and b_loop_ff). At tt the lock error read 2.53 ps against 2.69 ps (runs a_loop_tt and b_loop_tt). The tuning runs therefore keep the default tolerance. The settling run's answer to such small changes is a measure of its own numerical spread, which the note on the settling run's edge timing puts at 5 to 9 ps.
