from cabix.primitive.diffpair import DiffPair
from cabix.primitive.guardring import GuardRing
from cabix.primitive.mimarray import MimArray
from cabix.primitive.mirror import Mirror

__all__ = ["DiffPair", "GuardRing", "MimArray", "Mirror"]
