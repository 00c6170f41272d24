"""Measurement and modelling code for the cairn-shaper readout channel."""
