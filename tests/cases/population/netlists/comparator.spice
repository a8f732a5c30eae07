* comparator extraction for the population summary tests
