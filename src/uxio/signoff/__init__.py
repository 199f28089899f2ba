"""Sign-off runners (Magic and KLayout DRC, Magic extraction + netgen LVS, Magic RC
extraction), each returning a JSON-able dataclass; every output goes under build/."""
from uxio.signoff.drc import DrcResult, klayout_drc, magic_drc
from uxio.signoff.lvs import LvsResult, lvs
from uxio.signoff.pex import PexResult, pex

__all__ = ["DrcResult", "klayout_drc", "magic_drc", "LvsResult", "lvs", "PexResult", "pex"]
