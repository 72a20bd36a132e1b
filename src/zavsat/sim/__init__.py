"""Simulation: SPICE decks rendered from the templates in decks/ (strict ``$$name``
substitution), ngspice runs and their result cache (runner.py), waveform measurements on
numpy arrays (measure.py), and the stored-state edges that let a deck run its measured edges
alone (stored_state.py). Reads the kit's models and netlists and the deck values the stages
give it; writes run folders and cache entries, and returns waveforms."""
