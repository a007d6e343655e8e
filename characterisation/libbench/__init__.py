"""Independent Liberty bench: reader, corner, decks, waveform arithmetic, figures, comparison."""
