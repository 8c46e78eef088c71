# Buffer driver in a model bin that fails at ff

With a 6 um nfet_01v8 at l = 0.15 in the pin driver, ngspice stopped at ff (-40 °C) during parameter checking, because the kit's bin for 5 to 7 um at that length (nshort_model.16) has a negative u0 and pclm at that temperature. The bin follows the total width, so nf does not move a device out of it. The driver nMOS is now 7.5 um (nf = 2) and its pMOS 18 um, and no nfet_01v8 in the buffer at l = 0.15 lies between 5 and 7 um. Other blocks with nMOS of that size will meet the same error at ff.
