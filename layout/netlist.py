"""The layout scripts' view of a schematic: ceripple.netlist (shared with the area estimate)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ceripple.netlist import *  # noqa: E402,F401,F403
from ceripple.netlist import logical_lines, read_cell  # noqa: E402,F401

if __name__ == "__main__":
    import json
    if len(sys.argv) != 2:
        raise SystemExit("usage: netlist.py CELL")
    json.dump(read_cell(sys.argv[1]), sys.stdout, indent=1)
