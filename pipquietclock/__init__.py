"""pipquietclock: measurement, trim search and benches of the 16 MHz frequency-locked RC oscillator."""
