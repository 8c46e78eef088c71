# ILFD mirrors in fingered devices took the wrong model bin

In the first bias DAC, bit 2 changed nothing and the tail drew a fraction of its mirrored current. A DC check at tt showed why: a pfet_01v8 of w=4 nf=4 l=1 carried 0.07 of the current per micron of a w=1 device at the same bias, and an nfet_01v8 of w=6 nf=2 l=0.15 carried 0.13 of a w=1.5 device (schematic, runs 4 and 5 of the ilfd run folder). ngspice picks the kit's BSIM4 bin from the total width and then evaluates the device at the finger width, which can fall outside that bin. The first fix made every matched device a repeated nf=1 unit. The filtered bias of the second design needs far larger devices, and hundreds of repeated units took the ilfd bench to 487 CPU seconds at ss (schematic, development run a3_ss of the ilfd run folder), so every fingered device in hogard_ilfd now has fingers of 7 um or more (8 um in the mirrors and the DAC). Such a finger falls in the same bin as its total width, and a netlist test checks that it stays so. Note that any other block that sets a ratio with nf>1 and narrower fingers will meet the same error.
