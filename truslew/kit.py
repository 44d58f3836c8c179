"""The IHP SG13G2 kit under PDK_ROOT, looked up here and nowhere else."""

import os
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    path = Path(value) / NAME
    if not path.is_dir():
        raise KitError(f"{path}: kit not found")
    return path


def tech_file(*parts):
    """A file or folder of the kit's libs.tech tree, which must exist."""
    path = root().joinpath("libs.tech", *parts)
    if not path.exists():
        raise KitError(f"{path}: not found")
    return path
