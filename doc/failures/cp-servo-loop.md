# Pump servo ran away through R2

The replica servo drives the gate of the main source as well as the replica. A rise of vcp made the servo lower the shared gate, which pushed more current into vcp through R2, so the loop had a positive path next to the replica's own. With a 0.45 pF Miller capacitor the pump rang with a 50 ns period, and with 3 pF it ran vcp into the clamp within 30 ns. The servo and the dump follower now compare with a 100 ns copy of vcp (100 kOhm, 1 pF), and the Miller capacitor is 0.6 pF, which keeps the positive path at about a third of the negative one at every frequency.
