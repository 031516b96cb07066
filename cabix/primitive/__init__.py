from cabix.primitive.diffpair import DiffPair
from cabix.primitive.guardring import GuardRing
from cabix.primitive.mimarray import MimArray
from cabix.primitive.mirror import Mirror
from cabix.primitive.resarray import ResArray

__all__ = ["DiffPair", "GuardRing", "MimArray", "Mirror", "ResArray"]
