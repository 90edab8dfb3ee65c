"""luslatch: sizes, draws and signs off clocked two-stage dynamic comparators on SKY130 1.8 V devices."""

__version__ = "0.0.1"
