"""Views written from the description: SPICE netlists now; schematics and benches later."""
