"""Waveform measurements for the medsup benches."""
