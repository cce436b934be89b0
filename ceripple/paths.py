"""Where the project lives and where generated files go (build/, git-ignored). A leaf module: every
other module may import it, it imports none of them."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNS = BUILD / "runs"
