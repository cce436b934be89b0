"""Small PNG figures for docs/ (solar family, hand-model efficiency); `python -m ceripple.plots`."""
from __future__ import annotations

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from pathlib import Path

from ceripple import model
from ceripple.spice import ROOT

CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 40e-6)


def solar_family(path=ROOT / "docs" / "solar_iv.png"):
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for iph in CURRENTS:
        voc = model.solar_voc(iph)
        v = np.linspace(0, voc, 300)
        i = model.solar_current(v, iph)
        vm, pm = model.solar_mpp(iph)
        a.plot(v, i * 1e6, label=f"{iph * 1e6:g} uA")
        b.plot(v, v * i * 1e6)
        b.plot(vm, pm * 1e6, "k.")
    for ax in (a, b):
        ax.axvline(0.30, color="r", ls="--", lw=0.8)
        ax.axvspan(0.25, 0.45, color="0.9", zorder=0)
        ax.set_xlabel("V (V)")
    a.set_ylabel("I (uA)")
    b.set_ylabel("P (uW)")
    a.set_yscale("log")
    a.set_ylim(0.1, 50)
    a.legend(fontsize=7)
    b.set_yscale("log")
    b.set_ylim(0.01, 20)
    fig.suptitle(f"solar pair: IS={model.SOLAR_IS:g} A, N={model.SOLAR_N}; dots = MPP; red: 0.30 V (1:4 into 1.2 V)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def model_efficiency(path=ROOT / "docs" / "model_efficiency.png"):
    ops = [model.best_setting(i) for i in CURRENTS]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    x = np.array(CURRENTS) * 1e6
    ax.semilogx(x, [o.eff_conv * 100 for o in ops], "o-", label="conversion P_store/P_in")
    ax.semilogx(x, [o.eff_e2e * 100 for o in ops], "s-", label="end-to-end P_store/P_mpp")
    ax.semilogx(x, [min(100, 1.2 / (4 * model.solar_mpp(i)[0]) * 100) for i in CURRENTS], "k--", lw=0.8,
                label="ratio bound at V_mpp")
    ax.set_xlabel("source current (uA)")
    ax.set_ylabel("%")
    ax.set_ylim(0, 105)
    ax.legend(fontsize=7)
    ax.set_title("hand model, tt 27 C, best (f_sw, code)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    solar_family()
    model_efficiency()


def _load(view, name, form):
    import json
    from ceripple.sim import results_dir
    f = results_dir(view, form) / f"{name}.json"
    return json.loads(f.read_text()) if f.is_file() else None


def scbc_efficiency(view, form, path):
    """Simulated conversion / end-to-end efficiency against source current, per corner."""
    res = {n: _load(view, n, form) for n in ("scbc_eff_conv", "scbc_eff_e2e", "scbc_eff_e2e_low")}
    if not res["scbc_eff_conv"]:
        return None
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for corner, c in res["scbc_eff_conv"]["corners"].items():
        pts = sorted(c["points"], key=lambda p: p["cond"]["ISRC"])
        lows = (res["scbc_eff_e2e_low"] or {}).get("corners", {}).get(corner, {}).get("points", [])
        allp = sorted(pts + lows, key=lambda p: p["cond"]["ISRC"])
        x = [p["cond"]["ISRC"] * 1e6 for p in allp]
        line, = ax.semilogx(x, [p["metrics"]["scbc_eff_conv"] * 100 for p in allp], "o-", label=f"conv {corner}")
        ax.semilogx(x, [p["metrics"]["scbc_eff_e2e"] * 100 for p in allp], "s--", color=line.get_color(),
                    label=f"e2e {corner}")
    ax.set_xlabel("source current (uA)")
    ax.set_ylabel("%")
    ax.set_ylim(0, 100)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"scbc simulated ({view}), best (f_sw, code) per point", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def monitor_transfer(view, form, path):
    """Integrator output against delivered power with the straight-line fit, per corner."""
    res = _load(view, "monitor_linearity", form)
    if not res or not res["corners"]:
        return None
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for corner, c in res["corners"].items():
        f = c["fit"]
        x = np.array(f["x"])
        line, = ax.plot(x * 1e6, np.array(f["y"]) * 1e3, "o", label=f"{corner}: max dev {c['value']:.2f} %FS")
        xs = np.linspace(0, x.max(), 50)
        ax.plot(xs * 1e6, (f["slope"] * xs + f["offset"]) * 1e3, "-", color=line.get_color(), lw=0.8)
    ax.set_xlabel("delivered power (uW)")
    ax.set_ylabel("integrator output (mV)")
    ax.legend(fontsize=7)
    ax.set_title(f"monitor transfer ({view})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def from_results(view, form, outdir):
    """The result plots of one form's run, written beside its datasheet (outdir)."""
    outdir = Path(outdir)
    return [p for p in (scbc_efficiency(view, form, outdir / "scbc_efficiency.png"),
                        monitor_transfer(view, form, outdir / "monitor_transfer.png")) if p]


def scbc_model_vs_sim(view, form) -> list[str]:
    """Markdown rows: the hand model at the simulated (ISRC, f_sw, code) beside the simulation."""
    rows = []
    for name in ("scbc_eff_e2e_low", "scbc_eff_conv"):
        res = _load(view, name, form)
        for corner, c in ((res or {}).get("corners") or {}).items():
            for p in c["points"]:
                prm, m = p["params"], p["metrics"]
                # the model has no device corners; its only temperature is the source's, held at 27 C
                op = model.converter(prm["ISRC"], prm["FSW"], int(prm["CODE"]))
                rows.append(f"| {corner} | {prm['ISRC'] * 1e6:g} | {prm['FSW'] / 1e3:g} | {int(prm['CODE'])} "
                            f"| {op.vin:.3f} / {m['scbc_vin']:.3f} | {op.eff_conv * 100:.1f} / {m['scbc_eff_conv'] * 100:.1f} "
                            f"| {op.eff_e2e * 100:.1f} / {m['scbc_eff_e2e'] * 100:.1f} |")
    if not rows:
        return []
    return ["## scbc: hand model / simulation at the simulated operating points", "",
            "| corner (sim) | I_src (uA) | f_sw (kHz) | code | V_in (V) model / sim | conv (%) model / sim | e2e (%) model / sim |", "|---|---|---|---|---|---|---|",
            *rows, "", "Differences are explained in docs/hand_analysis.md (section 7).", ""]
