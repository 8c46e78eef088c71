# STATUS.ref_lost flip-flop had no sky130hd cell

STATUS.ref_lost must rise without pclk, so it was first written as one flip-flop with the host reset and ref_lost both as asynchronous inputs. yosys-slang rejects two asynchronous controls in one process, and its form as one asynchronous load stayed an unmapped behavioural register after mapping to sky130hd (Yosys netlist, development synthesis).

The bit is now a flip-flop set asynchronously by ref_lost and cleared on pclk, masked by a second flip-flop that the host reset clears. The mask keeps STATUS.ref_lost and irq known under reset with no clock, which the reset case checks.
