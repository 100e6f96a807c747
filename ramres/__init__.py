"""Measurements and model of the ramres residue stage."""
