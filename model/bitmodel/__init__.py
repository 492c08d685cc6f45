# ----------------------------------------------------------------------------
# __init__.py    bit-by-bit model of the receiver lane
# ----------------------------------------------------------------------------

from model.bitmodel.figures import BlockError, Blocks, ModelError
from model.bitmodel.receiver import ERR_BIT, LANE_BIT, Receiver
from model.bitmodel.stateye import stat_eye
from model.bitmodel.synthetic import synthetic_blocks

__all__ = ["BlockError", "Blocks", "ERR_BIT", "LANE_BIT", "ModelError", "Receiver", "stat_eye", "synthetic_blocks"]
