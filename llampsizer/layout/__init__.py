# ---------------------------------------------------------------------------
#  __init__.py : layout generators drawn with the SG13_dev PCells
# ---------------------------------------------------------------------------

from llampsizer.layout.preamp import build

__all__ = ["build"]
