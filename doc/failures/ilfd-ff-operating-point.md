# VCO band deck at ff: the operating point falls to a false state with the new cells

The committed vco bench, run on the new hogard_ilfd and hogard_div4, failed at ff because the tank of band 0 swung only 13.3 mV (schematic, signoff sim run ilfddev.vcohead of the ilfd work), while tt and ss completed. The band deck's operating point fell from dynamic to true gmin stepping and ended in the false state that the tool notes describe for this deck at -40 C, with the VCO's varactor divider at vdd, and the ILFD's filtered reference came out at 0.035 V against 0.607 V at ib_ilfd. The same deck converged by dynamic gmin stepping with the committed ILFD and divide-by-4, and fell to true gmin stepping with either new cell alone, and also with the committed ILFD and only the divide-by-4's wider retiming devices (operating point only, development runs optest_old_old, optest_newilfd_olddiv4, optest_oldilfd_newdiv4 and optest_oldilfd_div4a of the ilfd run folder). The deck's convergence at ff is therefore marginal, and none of the changes to the ILFD that were tried (no fast-start logic, no filter resistor, no dump switches, standard-Vt devices) restored it.

A 10 GOhm shunt on every node (.options rshunt=1e10) made the deck converge by dynamic gmin stepping with both new cells and put the filtered reference within 3 mV of ib_ilfd (run optest_rshunt), while 1e12 did not help (run optest_rshunt12). The fix belongs to the vco bench, which should check a few static nodes of each operating point as the tool notes ask, among them the ILFD's xilfd.pquiet against ib_ilfd, which the ilfd bench already checks within 2 mV. This is not fixed, and the vco bench's rows at ff stay unmeasured with these cells until it is.
