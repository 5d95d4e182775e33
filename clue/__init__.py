"""clue: sizing, netlists and layouts of analog cells on SKY130."""

__version__ = "0.1.0"
