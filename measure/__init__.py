# ==============================================================================
# __init__.py: figures of the PAIL testbenches
# ==============================================================================

from .benches import BENCHES
from .files import MeasureError

__all__ = ["BENCHES", "MeasureError"]
