"""I/Q error of the locked LO over mismatch samples at point 3, typical corner, as a short table."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from kedlo import runs
from kedlo.measure import MeasurementError

CONFIG = Path("sweeps/iq_mismatch.toml")
OUT = Path("build/iq_mismatch")
POINT = 3


def simulate(samples, out, jobs):
    command = ["signoff", "sim", str(CONFIG), "lock", "--corner", "tt", "--samples", str(samples),
               "--at", f"point={POINT}", "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=False)


def sample_folders(out):
    """Run folders of the mismatch samples; the nominal run (no sample in its name) is left out."""
    folders = sorted(path for path in (Path(out) / "spec" / "lock").glob(f"tt_point_{float(POINT)}_*")
                     if path.is_dir())
    if not folders:
        raise MeasurementError(f"{out}: no mismatch runs of the lock bench at point {POINT}")
    return folders


def signed_errors(folders):
    errors = {}
    for folder in folders:
        values = runs.figures(folder)
        if "signed_iq_error_deg" not in values:
            raise MeasurementError(f"{folder}: no I/Q error ({runs.first_error(folder) or 'no error line'})")
        errors[folder.name] = values["signed_iq_error_deg"]
    return errors


def summary(errors):
    """Mean, sample sigma and the worst magnitude, with its sign and run."""
    if len(errors) < 2:
        raise MeasurementError(f"{len(errors)} samples; at least 2 are needed for a sigma")
    values = list(errors.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(errors, key=lambda name: abs(errors[name]))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "worst": errors[worst], "worst_run": worst}


def table(result):
    return "\n".join([
        "| samples | mean (deg) | sigma (deg) | worst (deg) | worst run |",
        "|---|---|---|---|---|",
        f"| {result['samples']} | {result['mean']:.3f} | {result['sigma']:.3f} | {result['worst']:.3f} "
        f"| {result['worst_run']} |",
    ])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedlo.iq_mismatch")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--table-only", action="store_true", help="read the runs already in OUT")
    options = parser.parse_args(arguments)

    try:
        if not options.table_only:
            simulate(options.samples, options.out, options.jobs)
        result = summary(signed_errors(sample_folders(options.out)))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = (f"Signed I/Q error at point {POINT}, tt, schematic, {result['samples']} mismatch samples "
            f"(fixed seeds)\n\n{table(result)}\n")
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
