# Reference buffer did not sharpen the edges

The first reference buffer (0.84/0.42 um, then 1.68/0.84 um into the 10 fF PFD input) gave ref a 10 to 90 % rise of 89 ps and fall of 65 ps at tt (schematic, run 17 of the div run folder). That is no better than the 100 ps edges at ref_in, so the buffer did not clean them. The stages are now 1.26/0.63 um and 3.4/1.7 um, which gives 55 ps rise and 43 ps fall (run 18) for 3 uW more.
