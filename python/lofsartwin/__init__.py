"""Measurement code and model of the lofsartwin ADC."""
