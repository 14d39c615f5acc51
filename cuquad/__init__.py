"""cuquad: a generator of auto-zeroed-integrator switched-capacitor filters on SKY130 at 1.2 V."""

__version__ = "0.1.0"
