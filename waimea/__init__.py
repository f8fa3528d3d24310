"""waimea-clock: loop benches, block characterisation and measurements."""
