# Jitter estimate: a latch caught mid-transition inflated the edge noise

The first decks for edge timing held only the switching node and left every other node free for the small signal, as the oscillator decks do. At the crossing of the PFD's up output this gave 15 ps of timing noise, and 5.4 ps at the pump's upgb, against 60 to 580 fs at the other nodes (model, development run p1 at ss). A latch of the PFD, caught mid-transition in the pinned operating point, was linearised with a loop gain above one, and its noise reached the node with a gain that no real edge has.

The edge decks now hold every node by a source at its state, so that a node's noise is that of the devices on it and no latch or ring closes a loop around it (run p2: 58 to 584 fs a node).
