"""How the CDS residual moves when one replayed sequencer edge moves (docs/cells/monitor.md, golden
cross-check). Runs the golden pair's replay (SEQ = 0, 1 uA, D = 16, CHGTOL 1e-16) with one output's delay
in seqref.REPLAY_TIMING shifted, optionally with the C_S sampling switches made low-Vt (monitor_tg).

    PYTHONPATH=. python3 tests/cases/replay_edge_sensitivity.py CORNER SIGNAL SHIFT_NS [lvt]
    e.g.  ... ss/-20 sa 1     ... ss/-20 sa -1 lvt

Prints the run's cds_residual and monitor_gain. An experiment driver, not a test: `make test` does not
collect it (no test_ prefix)."""
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import test_golden  # noqa: E402  (the golden pair's own conditions)

from ceripple import faults, seqref, spice  # noqa: E402

# the sampling switches XSA / XSB2 as low-Vt transmission gates (monitor_tg) instead of regular Vt
faults.DERIVATIONS["ota_offset_d16_lvtsw"] = (
    "the golden pair with low-Vt C_S sampling switches (experiment)",
    faults.OTA_OFFSET + faults.MONITOR_D16 + [
        ("monitor.spice", r"^(XSA\s+csa\s+FLY1T\s+smpd\s+smpdb\s+VSTORE\s+VSS\s+)monitor_tgr\b", r"\1monitor_tg"),
        ("monitor.spice", r"^(XSB2\s+csb\s+FLY1B\s+smp\s+smpb\s+VSTORE\s+VSS\s+)monitor_tgr\b", r"\1monitor_tg")])


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[3] != "lvt"):
        raise SystemExit("usage: replay_edge_sensitivity.py CORNER SIGNAL SHIFT_NS [lvt]")
    cs, sig, shift = argv[0], argv[1], float(argv[2]) * 1e-9
    timing = copy.deepcopy(seqref.REPLAY_TIMING)
    if cs not in timing:
        raise SystemExit(f"replay_edge_sensitivity: no replay timing for corner {cs} (one of {', '.join(timing)})")
    grp = "ph" if sig in timing[cs]["ph"] else "d"
    if sig not in timing[cs][grp]:
        raise SystemExit(f"replay_edge_sensitivity: {sig} is not a replayed edge of {cs}")
    seqref.REPLAY_TIMING[cs][grp][sig] += shift
    job = next(j for c, s, j in test_golden._jobs() if c == cs and s == 0)
    plant = "ota_offset_d16_lvtsw" if len(argv) == 4 else job.plant
    job = spice.Job(bench=job.bench, corner=job.corner, temp=job.temp, params=job.params, plant=plant,
                    pdk=job.pdk, tag=f"edge_{sig}_{argv[2]}_{plant}")
    r = spice.run_many([job], workers=1)[0]
    if r.error:
        raise SystemExit(f"replay_edge_sensitivity: {r.error}")
    print(f"{cs} {sig} {shift * 1e9:+g} ns {plant}: cds_residual {r.metrics['cds_residual'] * 1e3:+.4f} mV, "
          f"monitor_gain {r.metrics['monitor_gain']:.5f}")


if __name__ == "__main__":
    main(sys.argv[1:])
