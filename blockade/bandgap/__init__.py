"""Trimmable bandgap reference on the 3.3 V domain (Banba-type core, 5-bit resistor-tap trim)."""
