"""The filter's behavioural model (first piece: the ladder's equations; the rest is pending)."""
