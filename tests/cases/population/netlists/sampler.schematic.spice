* sampler schematic for the population summary tests
