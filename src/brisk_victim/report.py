import json
from pathlib import Path

import numpy as np


def mean_errors(measured, predicted):
    """MAE and MARE as the Graph-SRAM paper defines them (Section IV-A, equations 4 and 5)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size == 0:
        raise ValueError("MAE and MARE need equal, non-empty sets of values")
    if np.any(measured == 0):
        raise ValueError("MARE is undefined where a measured value is zero")
    error = np.abs(measured - predicted)
    return float(error.mean()), float((error / np.abs(measured)).mean())


def cell_report(kit, corner_name, build, commit):
    lines = [f"# {kit.name} {corner_name}", "",
             f"Made by `brisk-victim characterise --kit {kit.name} --corner {corner_name}` and "
             f"`brisk-victim report --kit {kit.name} --corner {corner_name}` at commit {commit}, "
             "from an empty cache unless the run counts say otherwise.", ""]
    lines += ["## Run counts", "",
              "| cell | timing runs | brute force | pin capacitance runs | rounds | CPU s | wall s |",
              "|---|---|---|---|---|---|---|"]
    loaded = []
    for cell in kit.cells:
        path = Path(build) / "results" / kit.name / corner_name / f"{cell}.json"
        data = json.loads(path.read_text())
        loaded.append(data)
        pin_runs = sum(pin["runs"] for pin in data["pins"].values())
        lines.append(f"| {cell} | {data['timing_runs']} | {data['brute_force_runs']} | {pin_runs} | "
                     f"{data['rounds']} | {data['cpu_seconds']:.0f} | {data['wall_seconds']:.0f} |")
    lines += ["", "## Errors at unseen points", "",
              "Each arc and input edge has six points from a Sobol sequence with a seed of its own, simulated and "
              "never trained on. The bound is 5 % or 2 ps, whichever is larger.", "",
              "| cell | arc | input | points | delay MAE ps | delay MARE % | slew MAE ps | slew MARE % | worst / bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    for data in loaded:
        for track in data["tracks"]:
            rows = track["unseen"]
            if not rows:
                lines.append(f"| {data['cell']} | {track['arc']} | {track['input_edge']} | 0 | | | | | |")
                continue
            delay = mean_errors([r["delay"] for r in rows], [r["delay_predicted"] for r in rows])
            slew = mean_errors([r["slew"] for r in rows], [r["slew_predicted"] for r in rows])
            worst = max(abs(r[f"{f}_predicted"] - r[f]) / max(0.05 * abs(r[f]), 2e-12)
                        for r in rows for f in ("delay", "slew"))
            lines.append(f"| {data['cell']} | {track['arc']} | {track['input_edge']} | {len(rows)} | "
                         f"{delay[0] * 1e12:.2f} | {100 * delay[1]:.2f} | {slew[0] * 1e12:.2f} | "
                         f"{100 * slew[1]:.2f} | {worst:.2f} |")
    lines += ["", "## Pin capacitance", "", "| cell | pin | rise fF | fall fF |", "|---|---|---|---|"]
    for data in loaded:
        for pin, values in sorted(data["pins"].items()):
            lines.append(f"| {data['cell']} | {pin} | {values['rise_capacitance'] * 1e15:.2f} | "
                         f"{values['fall_capacitance'] * 1e15:.2f} |")
    return "\n".join(lines) + "\n"
