"""hilock measurement and stimulus helpers."""
