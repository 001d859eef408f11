"""Real-number model of the smidge8t macro and its block runs."""
