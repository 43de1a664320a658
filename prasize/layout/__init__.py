"""Layout: klayout.db placement, rings, wiring and the project's layout checks."""
