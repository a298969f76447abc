"""State-space model of the caiman_phase all-pass section, its fits and its readers."""
