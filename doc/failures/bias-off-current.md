# Bias: supply current with enable low

With en low the block drew 50 to 76 uA in development runs 1 and 2 (tt, schematic), and 16 uA in runs 3 and 4 after a first fix. The disable clamp pulls pass_gate to vdd. The ladder switch was at the top, so the taps fell to 0 V and the pMOS input device on vlo conducted backwards from pass_gate into the servo tail and on through the nMOS load. With the ladder switch moved to the bottom the taps rise to vdd and that device is off, but the pair's wells sit on the floating tail, so pass_gate still forward-biased the drain junction of XMb. The fix pulls the tail up to vdd and opens a footer switch under the amplifier's nMOS load while disabled. The supply current with en low is now 5.8 nA at tt, 8.6 nA at ss and 4.2 nA at ff (repository bench, schematic). Note that vtap, vlo2 and vhi2 now sit at vdd while the block is disabled.
