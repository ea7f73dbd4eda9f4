"""Shortest benches once at each crossed corner of sweeps/crossed.toml, on nominal devices, as one table."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from kedlo import runs
from kedlo.measure import MeasurementError

CONFIG = Path("sweeps/crossed.toml")
LIMITS = [Path("signoff/kedlo.limits.toml"), Path("signoff/kedlo.toml")]
OUT = Path("build/crossed")

# bench, --at values; the longest first, so the last runs to start are short
BENCHES = [
    ("lock", {"point": [1, 4]}),
    ("tuning", {}),
    ("ringstart", {"code": [0], "band": [0]}),
    ("startup", {"ramp_us": [0.1]}),
]
LOCK_POINTS = [1, 4]
BANDS = {"low": ("low_band_code2", "low_band_code61"), "high": ("high_band_code2", "high_band_code61")}


def corners(config=CONFIG):
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise MeasurementError(f"{config}: no [[corner]] entries")
    return entries


def simulate(names, out, jobs):
    for bench, parameters in BENCHES:
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(names),
                   "--samples", "0", "-j", str(jobs), "--out", str(out / "runs" / bench)]
        for name, values in parameters.items():
            command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
        print(" ".join(command), flush=True)
        # a point that fails a row makes signoff sim exit non-zero, and the table says why
        subprocess.run(command, check=False)


def bench_figures(out, bench, corner, **parameters):
    """Figures of one run, or None and the run's first error line when it has none."""
    folder = runs.run_folder(out / "runs" / bench, bench, corner, **parameters)
    if folder is None:
        return None, "no run"
    values = runs.figures(folder)
    return values, runs.first_error(folder)


def point_result(out, corner, rows):
    """Figures and failures of one crossed corner."""
    name = corner["name"]
    result = {"corner": corner, "failures": []}
    failures = result["failures"]

    tuning, error = bench_figures(out, "tuning", name)
    for band, (low_row, high_row) in BANDS.items():
        low = tuning.get(f"{band}_code2_mhz") if tuning else None
        high = tuning.get(f"{band}_code61_mhz") if tuning else None
        result[f"{band}_code2"] = low
        result[f"{band}_code61"] = high
        if low is None or high is None:
            result[f"{band}_bracketed"] = None
            failures.append(f"{band} band: code 2 or 61 not measured {error}".rstrip())
            continue
        below = low < runs.limit(rows, low_row, "max")
        above = high > runs.limit(rows, high_row, "min")
        result[f"{band}_bracketed"] = below and above
        if not below:
            failures.append(f"{band} band: code 2 at {low:.1f} MHz")
        if not above:
            failures.append(f"{band} band: code 61 at {high:.1f} MHz")

    for key, bench, figure, row, label, parameters in (
            ("settle_us", "startup", "settle_us", "bias_startup", "startup", {"ramp_us": 0.1}),
            ("start_ns", "ringstart", "start_ns", "ring_start", "ring start", {"code": 0, "band": 0})):
        values, error = bench_figures(out, bench, name, **parameters)
        value = values.get(figure) if values else None
        result[key] = value
        if value is None:
            failures.append(f"{label} not measured {error}".rstrip())
        elif value > runs.limit(rows, row, "max"):
            failures.append(f"{label} {value:g} {rows[row].get('unit', '')}".rstrip())

    for point in LOCK_POINTS:
        values, error = bench_figures(out, "lock", name, point=point)
        value = values.get("error_ppm") if values else None
        result[f"lock{point}_ppm"] = value
        if value is None:
            failures.append(f"lock at point {point} not measured {error}".rstrip())
        elif value > runs.limit(rows, "lo_frequency_error", "max"):
            failures.append(f"lock at point {point}: {value:.1f} ppm")
    return result


def cell(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def flag(value):
    return "-" if value is None else ("yes" if value else "no")


def table(results):
    lines = [
        "| corner | process | R, C, HBT | vdd (V) | temp (C) | low 2 | low 61 | high 2 | high 61 "
        "| low bracketed | high bracketed | bias settle (us) | ring start (ns) "
        "| lock error, point 1 (ppm) | lock error, point 4 (ppm) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        corner = result["corner"]
        lines.append("| " + " | ".join([
            corner["name"], corner["process"], corner.get("res", "typical"),
            f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
            cell(result["low_code2"]), cell(result["low_code61"]),
            cell(result["high_code2"]), cell(result["high_code61"]),
            flag(result["low_bracketed"]), flag(result["high_bracketed"]),
            cell(result["settle_us"], 2), cell(result["start_ns"], 1),
            cell(result["lock1_ppm"], 2), cell(result["lock4_ppm"], 2),
        ]) + " |")
    return "\n".join(lines)


def failure_list(results):
    lines = []
    for result in results:
        if result["failures"]:
            lines.append(f"{result['corner']['name']}: " + "; ".join(result["failures"]))
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedlo.crossed")
    parser.add_argument("--corners", help="a few of the crossed corners, with commas")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--table-only", action="store_true", help="read the runs already in OUT")
    options = parser.parse_args(arguments)

    try:
        entries = corners()
        if options.corners:
            chosen = options.corners.split(",")
            unknown = sorted(set(chosen) - {entry["name"] for entry in entries})
            if unknown:
                raise MeasurementError(f"not crossed corners: {', '.join(unknown)}")
            entries = [entry for entry in entries if entry["name"] in chosen]
        if not options.table_only:
            simulate([entry["name"] for entry in entries], options.out, options.jobs)
        rows = runs.spec_rows(*LIMITS)
        results = [point_result(options.out, entry, rows) for entry in entries]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = ["Crossed corners, schematic, nominal devices (no mismatch). Frequencies in MHz at codes 2 "
            "and 61, bias start-up from a 0.1 us ramp, ring start at code 0 in the low band.", "",
            table(results), ""]
    failed = failure_list(results)
    text += ["Points that fail:", ""] + [f"- {line}" for line in failed] if failed else ["Every point passes."]
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
