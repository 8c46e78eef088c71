# Bias: start-up time misread from trap ringing

The first bench reported a start-up time of 1399 ns at tt (development runs 1 to 3, schematic), the whole measurement window. The currents through the bench's ammeter sources alternated by about 4 % from one time point to the next for microseconds after the enable edge. This is trapezoidal ringing of the junction capacitor currents, while the node voltages were steady to six digits. The bench now judges settling on 20 ns means of each output current, and reads 160 ns at tt, 180 ns at ss and 140 ns at ff (repository bench, schematic).
