"""Measurement code of the zapkhn benches."""
