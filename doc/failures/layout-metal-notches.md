# Notches between shapes of one net

Trial t1 of the layout run folder had a met1 spacing error of 0.09 um (m1.2) between the side of the p+ ring and the via stack that ties the ring to the bypass capacitor's bottom plate. A scaled trial (the bias DAC's finger counts and resistor lengths raised 1.5 times) had a 0.01 um met2 notch (m2.2) and an uncovered via2 where the bias riser landed left of the gate resistor, because the horizontal wire was drawn only from the resistor towards the right. Shapes of one net that meet now overlap: the via stack starts on the ring's side, and the bias wire spans both ends whatever their order. Both trials are clean after the change.
