# Monitor divider: tank load balanced against the ILFD

The new ILFD takes 27 to 30 fF from coil_p (ilfd bench, signoff sim run ilfddev.ilfd_final3), against 7 fF before, while the enabled divide-by-32 took about 2 fF from coil_n (dividers bench, development run div_ss of the ilfd run folder). A 22 fF MIM capacitor at the divide-by-32's input now balances the two tank nodes, which gives 20 to 28 fF over the corners (schematic, dividers bench, run ilfddev.div2). Together the two changes add about 45 fF to the tank, which lowers every band by roughly 0.45 % (an estimate from the tank's 2.5 pF a node, not simulated on its own).
