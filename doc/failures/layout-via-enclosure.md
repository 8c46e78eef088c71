# Vias on narrow met1 lacked their enclosure

Trials t1 and t2 of the layout run folder (KLayout deck and Magic) flagged via1 cuts with too little met1 or met2 around them (via.4a, via.5a and met2.5). The heads of the 0.35 um resistors had met1 only 0.25 um wide, the MOS gate pads were 0.30 um squares with the cut in the middle, and the met2 of the injector's gate route ended 0.075 um past its cut. A 0.15 um via1 needs 0.055 um of metal on every side and 0.085 um on two adjacent sides. Resistor heads now have 0.06 um of met1 round their mcons (0.29 um for the narrow ones), gate pads are 0.34 um wide, and the route runs 0.1 um past the pad.
