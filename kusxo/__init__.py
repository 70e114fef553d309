"""kusxo resonator oscillator macro: sizing tables, measurements and models."""
