# The drawn ring carried twice its schematic's wire load

The first drawn ILFD ran its ring at 0.77 of the schematic's free-running frequency at code 8 and tt, and its lock range at ss fell from 12.1 % to 11.06 % with the DAC at 10 uA a unit, against the 11 % floor (development runs of the ilfd bench on the first drawing's extraction, run hm2 for the ss figure). Magic put 16.9 fF of wiring on each of ring2 to ring5, 20.2 fF on ring1 and 21.0 fF on tail (extracted layout, run 1 of the second layout pass). Most of it was not routing. Every source and drain strip was strapped in met1 over the whole finger, so each ring node ran 38 um of li and met1 beside vdd and tail strips (6.7 fF to vdd, 2.3 fF to tail), and the injector's strips added 4.7 fF between tail and source. The rest came from node tracks 13.6 um long between vss shields, crossed by gate and drain lines 10 um long. The tail bar was not near the node tracks.

The second drawing straps each ring strip in met1 only on the half towards its exit, so that source and drain met1 never run side by side. The injector's drains are treated the same way, while its sources keep full met1, because resistance there would degenerate it. The ring is folded so that no node spans more than two slices, and every node is a 3.3 um met2 wire between its drain and gate lines, padded to one length, on two levels over the guard rings. Four slices share their source strips in pairs, the rows are 7.4 um closer and the shields are gone. Xcouplebuf keeps its met4 to a 1.4 um patch, because Magic counts met4 over the bottom plate as wiring although the top plate screens it. The table gives Magic's wiring on each net in fF (extracted layout, runs 1 and 13 of the second layout pass).

| Net | First drawing | Second drawing |
|---|---|---|
| tail | 21.03 | 11.29 |
| ring1 | 20.24 | 10.07 |
| ring2 | 16.95 | 9.31 |
| ring3 | 16.93 | 9.23 |
| ring4 | 16.94 | 8.84 |
| ring5 | 16.93 | 9.29 |
| gate | 29.61 | 29.40 |
| inj | 28.48 | 28.48 |
| ilfd_out | 7.52 | 6.65 |

The shared sources also cut tail's junction area from 20.9 to 14.6 um2 in the extracted devices, while every ring node keeps 8.35 um2. Tail stays above the 8 fF aimed for, because 4.9 fF of it is the li of the nMOS sources beside their drains and 3.5 fF the injector's strips, which no routing removes with these devices. With the injector later drawn in two fingers, which leaves one drain strip on tail, Magic puts 9.54 fF of wiring on tail and 2.61 um2 of the injector's junction in place of 5.22 um2 (extracted layout, run inj18buf of the ilfd4 run folder). Couplings between neighbouring ring nodes now range from 0.8 to 1.7 fF, where they were all near 1.4 fF. The li that carries the far half of each strip adds about 31 Ohm to each ring pMOS, 68 Ohm to each ring nMOS and 16 Ohm to the injector's drain (estimated at 12.8 Ohm per square), which the capacitance-only extraction does not show. A stage that switches in 156 ps at 640 MHz drives its node through about 2.7 kOhm, so this costs 1 to 3 % of speed on each edge, against the 4 % of node capacitance that the half straps save (3.7 fF of some 85 fF, run 2, the 85 fF estimated from the devices and wires). On the second drawing, with the DAC re-centred, the ring keeps 0.85 of its schematic's speed at code 8 and tt, and the lock range at ss is 11.57 % (the note on the extracted ILFD's free-running frequency and lock range).
