"""The code search of the lock and top decks, run in ngspice on made-up frequency curves."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"lock": (ROOT / "benches/lo_lock.inc", "lo_target"), "top": (ROOT / "benches/top.sp", "count_target")}
RUN = re.compile(r"  let code = next\n.*?  let codes\[runs\] = code\n", re.S)


def search_deck(deck, formula, target_hz):
    """The deck's search loop with each transient replaced by f(code) from FORMULA, in Hz."""
    path, target = DECKS[deck]
    text = path.read_text()
    start = text.index("let code_low")
    loop = text[start:]
    end = loop.index("\nend\n", loop.index("while searching")) + len("\nend\n")
    loop = loop[:end]
    runs = RUN.findall(loop)
    assert len(runs) == 1, "the deck's run step is not where the test expects it"
    stub = f"  let code = next\n  let edge_first = 0\n  let edge_last = (edges - 1)/({formula})\n  let codes[runs] = code\n"
    loop = RUN.sub(lambda match: stub, loop)
    settings = "\n".join(line for line in text.splitlines()
                         if re.match(r"let (free_ns|settle_ns|edges|max_step) = ", line))
    return f"""* code search on a made-up curve
.temp 85
v1 a 0 1
r1 a 0 1k
.control
let vsup = 1.08
let {target} = {target_hz}
{settings}
{loop}
let found = codes[nearest]
echo "found $&found after $&runs runs:$tried_codes"
.endc
.end
"""


def search(tmp_path, deck, formula, target_hz):
    (tmp_path / "search.sp").write_text(search_deck(deck, formula, target_hz))
    run = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^found (\d+) after (\d+) runs:(.*)$", run.stdout, re.M)
    if found:
        return int(found[1]), int(found[2]), found[3].split()
    error = re.search(r"^error: .*$", run.stdout, re.M)
    assert error, run.stdout + run.stderr
    return error[0]


def nearest_code(curve, target, low=0):
    return min(range(low, 64), key=lambda code: abs(curve(code) - target))


LINEAR = "400e6+8e6*code"
CURVES = {
    "linear": (LINEAR, lambda code: 400e6 + 8e6 * code, 700e6),
    "saturating": ("900e6*(1-exp(-code/10))", lambda code: 900e6 * (1 - math.exp(-code / 10)), 880e6),
    "convex": ("400e6+0.15e6*code^2", lambda code: 400e6 + 0.15e6 * code**2, 700e6),
    "concave": ("300e6+200e6*sqrt(code)", lambda code: 300e6 + 200e6 * math.sqrt(code), 1.5e9),
    "flat top": ("400e6+8e6*(code-(code-40)*(code gt 40))", lambda code: 400e6 + 8e6 * min(code, 40), 700e6),
    "falling": ("900e6-5e6*code", lambda code: 900e6 - 5e6 * code, 800e6),
}


@pytest.mark.parametrize("deck", ["lock", "top"])
@pytest.mark.parametrize("name", list(CURVES))
def test_finds_the_nearest_code(tmp_path, deck, name):
    formula, curve, target = CURVES[name]
    code, runs, tried = search(tmp_path, deck, formula, target)
    assert abs(curve(code) - target) <= abs(curve(nearest_code(curve, target)) - target) + 1
    assert len(set(tried)) == len(tried) == runs <= 7


@pytest.mark.parametrize("target, landing", [(784.5e6, "48"), (527.9e6, "16")])
def test_secant_landing_on_a_code_already_run(tmp_path, target, landing):
    # the secant through 16 and 48 rounds to one of them: the case that divided 0 by 0
    code, runs, tried = search(tmp_path, "lock", LINEAR, target)
    assert tried[:2] == ["16", "48"]
    assert code == nearest_code(lambda c: 400e6 + 8e6 * c, target)
    assert runs == 3


def test_ends_of_the_code_range(tmp_path):
    assert search(tmp_path, "lock", LINEAR, 903e6)[0] == 63
    assert search(tmp_path, "lock", "800e6+2e6*code", 801.2e6)[0] == 1
    assert search(tmp_path, "lock", "800e6+2e6*code", 800.4e6)[0] == 0
    # preset 0 is never tried in the top deck
    assert search(tmp_path, "top", "800e6+2e6*code", 802.6e6)[0] == 1


def test_not_monotonic_curve(tmp_path):
    formula = "640e6+5e6*code-0.2e6*(code-30)^2"
    code, runs, tried = search(tmp_path, "lock", formula, 800e6)
    assert code == 32


@pytest.mark.parametrize("formula, target, codes", [
    ("500e6+0*code", 900e6, "16 48 63"),
    (LINEAR, 950e6, "16 48 63"),
    ("800e6+2e6*code", 700e6, "16 48 0"),
])
def test_no_bracket_fails_naming_supply_temperature_and_codes(tmp_path, formula, target, codes):
    message = search(tmp_path, "lock", formula, target)
    assert isinstance(message, str)
    assert "no code brackets" in message and "1.08 V and 85 C" in message
    assert f"codes {codes}" in message


def test_top_target_below_preset_1_fails(tmp_path):
    message = search(tmp_path, "top", "800e6+2e6*code", 790e6)
    assert isinstance(message, str) and "codes 16 48 1" in message
