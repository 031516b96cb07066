from cabix.lut.sweep import QUANTITIES, SweepError, build, grid, junctions, table_path
from cabix.lut.table import LutError, Table, load
