"""Models and waveform measurements for the wharfclock PLL."""
