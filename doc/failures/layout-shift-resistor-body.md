# Xshift was too short to draw

Xshift was a res_high_po_1p41 of l=0.5 um, the kit generator's least length. Magic takes the part of the body more than 0.08 um from each contact head as the resistor and requires it to be 0.35 um wide (P+ poly.1a), so a body of 0.5 um gives one DRC error (signoff run 3 of the layout run folder, "xhrpoly resistor width < 0.35um"). Drawn at 0.51 um it is clean, but LVS then fails on its length ("Xshift is res_high_po W=1.41 L=0.5 in the schematic and W=1.41 L=0.51 in the layout", signoff extract run 1), since sizes must agree within 1%. The schematic now has l=0.51. The kit model puts a 255 Ohm contact term in series with 230 Ohm per square, so Xshift moves from 370 to 372 Ohm. The layout script draws any body under 0.51 um as the schematic says and prints a warning, so that LVS still matches while the schematic is changed.
