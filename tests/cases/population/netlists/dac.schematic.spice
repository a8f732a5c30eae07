* dac schematic for the population summary tests
