"""Calibration of the two converter settings of the 3 % decision (tb_ceripple_decision).

Setting A is the stand-in converter with its nominal switch resistance (KS = 1). Setting B scales
every switch resistance by KB > 1, chosen so that the stand-in delivers (1 - DELTA) of setting A's
power; at 1 uA the power first rises with KS (V_IN moves toward the cell's MPP), so KB is taken on the
falling side, beyond the peak. The curve comes from the stand-in bench itself (tb_ceripple_standin,
a few seconds a point) on a log grid, interpolated in log KS; it does not depend on the chip corner.
The decision bench measures both powers again in its own run and prints the achieved difference, so a
calibration error shows as decision_delta, never as a silent easier test.
"""
from __future__ import annotations

import functools
import hashlib
import json

import numpy as np

from ceripple import spice
from ceripple.spice import BUILD, ROOT

BENCH = ROOT / "benches" / "tb_ceripple_standin.spice"
GRID = np.round(np.logspace(0, 3.3, 34), 4)   # KS 1 .. 2000


class CalibrationError(RuntimeError):
    pass


@functools.lru_cache(maxsize=None)
def curve(isrc: float, fsw: float) -> tuple[np.ndarray, np.ndarray]:
    """(KS grid, delivered power) of the stand-in at photocurrent isrc, clock fsw; cached in build/."""
    cache = BUILD / "decision_cal.json"
    data = json.loads(cache.read_text()) if cache.is_file() else {}
    # the key carries a hash of the stand-in bench: a changed bench never reuses an old curve
    tag = hashlib.sha1(BENCH.read_bytes()).hexdigest()[:10]
    key = f"{isrc:.4g}@{fsw:.4g}#{tag}"
    if key not in data:
        from ceripple import specfile
        pdk = specfile.load()["pdk"]
        jobs = [spice.Job(bench=BENCH, params={"ISRC": isrc, "FSW": fsw, "KS": float(k)}, pdk=pdk) for k in GRID]
        res = spice.run_many(jobs)
        bad = [r.error for r in res if r.error or "standin_pdel" not in r.metrics]
        if bad:
            raise CalibrationError(f"stand-in calibration at ISRC={isrc:g} failed: {bad[0]}")
        data[key] = [[float(k), r.metrics["standin_pdel"]] for k, r in zip(GRID, res)]
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps(data, indent=1))
    a = np.array(data[key])
    return a[:, 0], a[:, 1]


def kb(isrc: float, fsw: float, delta: float) -> float:
    """KS of setting B: stand-in power = (1 - delta) x power at KS = 1, on the falling side."""
    k, p = curve(float(isrc), float(fsw))
    target = (1.0 - delta) * p[0]
    i0 = int(np.argmax(p))
    for i in range(i0, len(k) - 1):
        if p[i] >= target > p[i + 1]:
            lk = np.interp(target, [p[i + 1], p[i]], [np.log(k[i + 1]), np.log(k[i])])
            return float(np.exp(lk))
    raise CalibrationError(f"no KS up to {k[-1]:g} cuts the stand-in power by {delta:.1%} at ISRC={isrc:g}")
