"""I/Q error against the lock-range offset at the two worst points, as one table."""

import argparse
import subprocess
import sys
from pathlib import Path

from kedlo import runs
from kedlo.measure import MeasurementError

CONFIG = Path("signoff/kedlo.toml")
LIMITS = [Path("signoff/kedlo.limits.toml"), Path("signoff/kedlo.toml")]
OUT = Path("build/iq_sweep")
POINTS = [("ss_cold", 4), ("ff_cold", 1)]
OFFSETS = [-2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2]
FIGURES = ["error_ppm", "signed_iq_error_deg", "iq_half1_deg", "iq_half2_deg", "iq_settle_deg"]

# the project's settling row, or its value while the configuration lacks the row
SETTLE_ROW = "iq_settle_lockrange"
SETTLE_LIMIT_DEG = 0.2


def simulate(out, jobs):
    for corner, point in POINTS:
        command = ["signoff", "sim", str(CONFIG), "lockrange", "--corner", corner, "--samples", "0",
                   "--at", f"point={point}", "--at", "offset_pct=" + ",".join(str(o) for o in OFFSETS),
                   "-j", str(jobs), "--out", str(out / "runs" / corner)]
        print(" ".join(command), flush=True)
        # a run that fails a row makes signoff sim exit non-zero, and the table says why
        subprocess.run(command, check=False)


def run_result(out, corner, point, offset):
    """Figures of one run, or None and the first error line of a run without them."""
    folder = runs.run_folder(out / "runs" / corner, "lockrange", corner, point=point, offset_pct=offset)
    if folder is None:
        return None, "no run"
    values = runs.figures(folder)
    if any(name not in values for name in FIGURES):
        return None, runs.first_error(folder) or "no figures"
    return {name: values[name] for name in FIGURES}, ""


def failures(result, limits):
    """What a run misses: lock, I/Q error, or settling between the window's halves."""
    found = []
    if result["error_ppm"] > limits["error_ppm"]:
        found.append(f"not locked ({result['error_ppm']:.1f} ppm)")
    if abs(result["signed_iq_error_deg"]) > limits["iq_error_deg"]:
        found.append(f"I/Q error {result['signed_iq_error_deg']:.2f} deg")
    if result["iq_settle_deg"] > limits["iq_settle_deg"]:
        found.append(f"halves {result['iq_settle_deg']:.2f} deg apart")
    return found


def worst(results, name):
    """The run with the largest magnitude of a figure, as (key, value), or None."""
    measured = [(key, result[name]) for key, result in results.items() if result is not None]
    if not measured:
        return None
    return max(measured, key=lambda item: abs(item[1]))


def table(results, notes, limits):
    lines = ["| corner | point | offset (%) | error (ppm) | I/Q error (deg) | first half (deg) "
             "| second half (deg) | halves apart (deg) | misses |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, point, offset), result in results.items():
        if result is None:
            cells = ["-"] * 5 + [notes[(corner, point, offset)]]
        else:
            cells = [f"{result['error_ppm']:.2f}", f"{result['signed_iq_error_deg']:.3f}",
                     f"{result['iq_half1_deg']:.3f}", f"{result['iq_half2_deg']:.3f}",
                     f"{result['iq_settle_deg']:.3f}", "; ".join(failures(result, limits)) or "-"]
        lines.append(f"| {corner} | {point} | {offset:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(results):
    lines = []
    for name, label in (("signed_iq_error_deg", "I/Q error"), ("iq_settle_deg", "difference of the halves")):
        found = worst(results, name)
        if found:
            (corner, point, offset), value = found
            lines.append(f"Largest {label}: {value:.3f} deg at {corner}, point {point}, offset {offset:g}%.")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedlo.iq_sweep")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="read the runs already in OUT")
    options = parser.parse_args(arguments)

    try:
        if not options.table_only:
            simulate(options.out, options.jobs)
        rows = runs.spec_rows(*LIMITS)
        limits = {"error_ppm": runs.limit(rows, "lock_range_2pct", "max"),
                  "iq_error_deg": runs.limit(rows, "iq_residue", "max"),
                  "iq_settle_deg": runs.limit(rows, SETTLE_ROW, "max") if SETTLE_ROW in rows
                  else SETTLE_LIMIT_DEG}
        results, notes = {}, {}
        for corner, point in POINTS:
            for offset in OFFSETS:
                key = (corner, point, offset)
                results[key], notes[key] = run_result(options.out, corner, point, offset)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = ["Lock range against the reference offset, schematic, nominal devices (no mismatch). The "
            "offset is from a third of the chosen code's settled free-running frequency; each half is "
            "51 LO cycles (17 reference periods) of the window.", "", table(results, notes, limits), ""]
    text += summary(results)
    missed = [key for key, result in results.items() if result is None or failures(result, limits)]
    text += ["", f"{len(missed)} of {len(results)} runs miss a limit or gave no figures."]
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
