"""Paths into the SKY130 PDK, found through PDK_ROOT."""

import os
from pathlib import Path


def sky130a() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    return Path(root) / "sky130A"
