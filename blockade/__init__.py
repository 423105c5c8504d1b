"""blockade-ref: an ESD-protected, trimmable voltage-reference tile generator for SKY130."""

__version__ = "0.1.0"
