from cabix.measure.common import MeasureError, NoCrossing
from cabix.measure.dc import crossing, offset
from cabix.measure.ac import bandwidth, gain, loop_gain, phase_margin
from cabix.measure.nodes import check_nodes, pair_margin

__all__ = ["MeasureError", "NoCrossing", "crossing", "offset", "bandwidth", "gain", "loop_gain", "phase_margin", "check_nodes", "pair_margin"]
