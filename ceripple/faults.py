"""Netlists derived from the real ones: planted test stimuli (an offset the bench needs at a node
inside a cell) and planted faults (make test proves a check catches them).

Each derivation copies netlist/ into build/derived/<name>/ and applies regex substitutions.  A
substitution that matches nothing is an error: a fault that does not apply must never pass."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from ceripple.spice import BUILD, ROOT


class FaultError(RuntimeError):
    pass


# The monitor's divider shortened from D = 256 to 8 (3 stages) so a monitor bench runs in minutes;
# per-measurement CDS and transfer figures do not depend on D while the OTA settles in D/2 - 2 cycles
# (argued and checked in docs/cells/monitor.md, "Derivation monitor_d8"). Benches read D = 2^DIV_LOG2.
MONITOR_D8 = [("monitor.spice", r"^XC[3-7]\s.*\n", ""),
              ("monitor.spice", r"^(XQT\s+)c7b\b", r"\1c2b"),
              ("params.spice", r"^(\.param\s+DIV_LOG2\s*=\s*)8\b", r"\g<1>3")]

# name -> (why, [(file, pattern, replacement: str or callable as for re.sub)])
DERIVATIONS: dict[str, tuple[str, list[tuple[str, str, str]]]] = {
    "ota_offset": (
        "planted offset VOS in series with the integrator amplifier's input (bench stimulus)",
        [("monitor.spice", r"^(XOTA\s+)ninv\b(.*)$", r"\1ninv_os\2\nVOS ninv_os ninv {VOS}")] + MONITOR_D8),
    "monitor_d8": ("monitor divider D = 8 for short transients (bench speed only)", MONITOR_D8),
    "ota_offset_noswap": (
        "planted offset plus the P1/P2 polarity swap tied off (fault: CDS must fail)",
        [("monitor.spice", r"^(XOTA\s+)ninv\b(.*)$", r"\1ninv_os\2\nVOS ninv_os ninv {VOS}"),
         # the polarity flop's input tied high: P never toggles (netlist/monitor.spice, line XPB)
         ("monitor.spice", r"^(XPB\s+)qa2\b", r"\1VSTORE")] + MONITOR_D8),
    "csample_quarter": (
        "C_SAMPLE shrunk fourfold (fault: the 3 % decision must fail)",
        # both sides halved: area / 4 (periphery / 2, so the value drops to ~0.26x)
        [("params.spice", r"\b(CS_[WL])=(\d+(?:\.\d+)?)",
          lambda m: f"{m.group(1)}={float(m.group(2)) / 2:g}")] + MONITOR_D8),
    "coldstart_no_native": (
        "native nfet_03v3_nvt start-up devices replaced by nfet_01v8_lvt (fault: cold start must fail)",
        [("coldstart.spice", r"sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8_lvt")]),
}


def derive(name: str, view: str = "schematic", src: Path | None = None) -> Path:
    if name not in DERIVATIONS:
        raise FaultError(f"unknown derivation '{name}' (one of {', '.join(DERIVATIONS)})")
    if view != "schematic":
        raise FaultError(f"derivation '{name}' is defined on the schematic view only, not '{view}'")
    src = src or ROOT / "netlist"
    dst = BUILD / "derived" / name
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    _, subs = DERIVATIONS[name]
    for fname, pat, rep in subs:
        f = dst / fname
        if not f.is_file():
            raise FaultError(f"derivation '{name}': {fname} does not exist")
        text = f.read_text()
        new, n = re.subn(pat, rep, text, flags=re.M)
        if n == 0:
            raise FaultError(f"derivation '{name}': pattern /{pat}/ matches nothing in {fname}")
        f.write_text(new)
    return dst
