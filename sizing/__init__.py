"""Transistor sizing by inversion coefficient, for the generic exercise process and for sky130."""
