"""Fixed-code free-running frequency at the four corners, as a table."""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CODES = [2, 32, 61]
BANDS = ["low", "high"]
OUT = Path("build/spread")
FIGURE = re.compile(r"^(low|high)_code(\d+)_mhz = ([0-9.eE+-]+)\s*$")


def run():
    subprocess.run(
        ["signoff", "sim", "signoff/kedlo.toml", "tuning", "--corner", ",".join(CORNERS),
         "--samples", "0", "--at", "spread=1", "--out", str(OUT)],
        check=True)


def read_corner(corner):
    logs = sorted((OUT / "spec" / "tuning").glob(f"{corner}*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"expected one tuning run at {corner}, found {len(logs)}")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[(match[1], int(match[2]))] = float(match[3])
    missing = [f"{band} code {code}" for band in BANDS for code in CODES if (band, code) not in figures]
    if missing:
        raise SystemExit(f"{corner}: no frequency for {', '.join(missing)}")
    return figures


def table(results):
    lines = ["| corner | low 2 | low 32 | low 61 | high 2 | high 32 | high 61 |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = [f"{results[corner][(band, code)]:.1f}" for band in BANDS for code in CODES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| band | spread at code 32 (max/min over corners) | ratio f(61)/f(2), worst corner |")
    lines.append("|---|---|---|")
    for band in BANDS:
        middle = [results[corner][(band, 32)] for corner in CORNERS]
        ratio = min(results[corner][(band, 61)] / results[corner][(band, 2)] for corner in CORNERS)
        lines.append(f"| {band} | {max(middle) / min(middle):.3f} | {ratio:.3f} |")
    return "\n".join(lines)


def main():
    run()
    results = {corner: read_corner(corner) for corner in CORNERS}
    print("Free-running frequency in MHz, schematic, nominal devices (no mismatch)")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
