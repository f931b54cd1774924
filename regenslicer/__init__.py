"""Measurements and model of the regenslicer ASK demodulator."""
