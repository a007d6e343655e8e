"""Where the datasheet step finds the project's parts (one place, so every module agrees)."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "characterisation"))
SPEC = pathlib.Path(os.environ.get("SWALT_SPEC", ROOT.parent / "shared" / "spec" / "swalt.toml"))
