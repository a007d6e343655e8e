"""Independent Liberty bench: reader, corner, plan, decks, waveform arithmetic, figures, limits, comparison."""
