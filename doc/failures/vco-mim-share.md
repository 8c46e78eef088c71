# VCO: tank moved about 5 % over the corners

With all fixed tank capacitance in MIM, the MIM share of the tank was about 71 % by the element values and the tank moved -4.8 % at ss and +5.0 % at ff, outside the +-4.5 % that the band plan allows (schematic, runs try6ss and try6ff of the vco run folder). About 0.5 pF a node now comes from inverted pMOS capacitors (gates on the tank, channels at the 0.65 vdd bias tap), whose capacitance moves about 1 % over the corners. The MIM share is now estimated at 46 to 59 % from the element values, and band 3 moves -4.1 % at ss and +3.9 % at ff (repository bench, schematic, run sim11).
