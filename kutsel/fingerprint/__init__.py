"""Power-up model of the fingerprint macro."""
