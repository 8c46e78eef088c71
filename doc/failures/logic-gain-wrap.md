# Gain count read negative and chose pump code 0

A development run of every case (logic bench, model) locked at 160 MHz with GAIN reading 49285 and icp_code 0, where the rule of the calibration model gives code 6 for the true count of 133. The window's ILFD cycle count was formed as a 16-bit difference of two 14-bit counts, so SystemVerilog widened both before subtracting, and a window that crossed the counter's wrap gave a negative number. The earlier normal starts had passed only because the pump-code rule was then a constant.

The difference is now taken in the count's own width and then extended. The normal start case checks that icp_code equals the rule of the calibration model for the GAIN that it reads, at every reference.
