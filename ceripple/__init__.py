"""ceripple: SKY130 solar harvester IP with ripple-sensing MPPT — model, sizing, runner, checker."""
__version__ = "0.1.0"
