"""The design description and what is derived from it."""
