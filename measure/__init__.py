"""Waveform and small-signal measurements used by the Dolvik benches."""
