"""Clock-delayed PLA macro"""

from uplatile.pla.evaluator import evaluate, vectors
from uplatile.pla.personality import Cube, Personality, PersonalityError, read

__all__ = ["Cube", "Personality", "PersonalityError", "evaluate", "read", "vectors"]
