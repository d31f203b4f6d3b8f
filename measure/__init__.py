"""Measurement code for the retention SRAM benches."""
