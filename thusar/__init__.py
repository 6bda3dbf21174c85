"""Thusar: measurements and models of the 10-bit split-capacitor SAR ADC."""
