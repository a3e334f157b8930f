"""Decoder, linearity figures and loop model of the flocdc converter."""
