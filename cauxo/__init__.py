"""cauxo crystal oscillator: raw-file reader, measurements and bench figures."""
