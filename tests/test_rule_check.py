# ==============================================================================
# test_rule_check.py  LU.b and wide-metal spacing on generated GDS cases
# ==============================================================================
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = ROOT / "layout" / "rule_check.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
KIT_RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
             / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")

RULES = ["LU.b", "M1.e/Metal1", "M1.f/Metal1"] + [
    f"Mn.{letter}/Metal{n}" for n in range(2, 6) for letter in "ef"] + ["TM2.bR/TopMetal2"]
VIOLATION = re.compile(r"^(\S+)\s+(\S+)\s+at \(\s*(-?[\d.]+),\s*(-?[\d.]+)\) um  \S")

# ---- expected results ------------------------------------------------------------
# violations a case must report, every other rule must stay at zero
EXPECTED = {
    "clean":             {},
    "lu_far":            {"LU.b": 1},
    "lu_near":           {},
    "lu_diagonal_far":   {"LU.b": 1},
    "lu_diagonal_near":  {},
    "lu_strip":          {"LU.b": 1},
    "lu_in_nwell":       {},
    "lu_tie_in_nwell":   {"LU.b": 1},
    "lu_second_tie":     {},
    "lu_nsd_block":      {},
    "lu_pwell_block":    {},
    "tm2_far":           {"TM2.bR/TopMetal2": 1},
    "tm2_near":          {},
    "tm2_edge":          {},
    "tm2_run_at":        {},
    "tm2_width_at":      {},
    "m1_notch":          {"M1.e/Metal1": 1},
    "m1_comb":           {},
    "m1_stub_short":     {},
    "m1_stub_long":      {"M1.e/Metal1": 1},
    "hierarchy":         {"LU.b": 1, "M1.e/Metal1": 1},
}

for n in range(1, 6):
    layer = f"Metal{n}"
    prefix = "M1" if n == 1 else "Mn"
    for kind in ("space_near", "space_edge", "width_at", "run_at", "long_near", "long_run",
                 "long_width"):
        EXPECTED[f"m{n}_{kind}"] = {}
    for kind in ("space_far", "width_over", "run_over"):
        EXPECTED[f"m{n}_{kind}"] = {f"{prefix}.e/{layer}": 1}
    EXPECTED[f"m{n}_long_far"] = {f"{prefix}.f/{layer}": 1}

# centre of the planted violation (um)
PLACES = {
    "lu_far":        (22.05, 1.0),
    "lu_strip":      (24.0, 1.0),
    "m1_space_far":  (11.075, 12.5),
    "m1_notch":      (12.75, 11.075),
    "m1_stub_long":  (14.6, 10.6),
    "m1_long_far":   (22.15, 20.0),
    "tm2_far":       (17.25, 40.0),
}

BROKEN = {
    "garbled":   ("garbled.gds", "garbled"),
    "truncated": ("truncated.gds", "clean"),
    "ghost":     ("ghost.gds", "ghost"),
    "no_activ":  ("no_activ.gds", "no_activ"),
    "no_cell":   ("clean.gds", "nocell"),
    "no_file":   ("absent.gds", "clean"),
}


# ---- helpers -----------------------------------------------------------------------
def run_check(*arguments):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def summary(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("summary ")]
    assert len(lines) == 1, f"expected one summary line:\n{stdout}"
    tokens = lines[0].split()
    total = int(tokens[2])
    assert tokens[3] == "violations"
    counts = dict(zip(tokens[4::2], map(int, tokens[5::2])))
    return total, counts


@pytest.fixture(scope="session")
def rule_cases(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("rule_cases")
    result = subprocess.run([PYTHON_EXE, str(GENERATOR), str(out_dir)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out_dir


# ---- planted and clean cases --------------------------------------------------------
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(rule_cases, name):
    result = run_check(rule_cases / f"{name}.gds", name)
    total, counts = summary(result.stdout)
    assert sorted(counts) == sorted(RULES)
    expected = {rule: EXPECTED[name].get(rule, 0) for rule in RULES}
    assert counts == expected, result.stdout
    assert total == sum(expected.values())
    assert result.returncode == (1 if total else 0), result.stderr

    found = [VIOLATION.match(line) for line in result.stdout.splitlines()
             if not line.startswith(("summary ", "polygons "))]
    assert all(found), result.stdout
    assert len(found) == total
    if name in PLACES:
        x, y = PLACES[name]
        assert [(float(match.group(3)), float(match.group(4))) for match in found] == \
            [pytest.approx((x, y), abs=0.01)]


# ---- files that cannot be checked ----------------------------------------------------
@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken(rule_cases, name):
    file_name, top = BROKEN[name]
    result = run_check(rule_cases / file_name, top)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("error: ")
    assert "summary" not in result.stdout


def test_usage():
    result = run_check()
    assert result.returncode != 0
    assert "summary" not in result.stdout


# ---- rule table against the kit -------------------------------------------------------
def test_rule_values():
    kit = json.loads(KIT_RULES.read_text())["drc_rules"]
    result = run_check("--rules")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    assert rows[0] == ["LU.b", "Activ", "distance", f"{float(kit['LU_b']):g}"]
    assert len(rows) == len(RULES)
    for rule, layer, _, space, _, width, _, run in rows[1:]:
        key = rule.replace(".", "_")
        assert f"{rule}/{layer}" in RULES
        assert float(space) == pytest.approx(float(kit[key]))
        assert float(width) == pytest.approx(float(kit[f"{key}_w"]))
        assert float(run) == pytest.approx(float(kit[f"{key}_cr"]))


def test_every_case_listed(rule_cases):
    written = {path.stem for path in rule_cases.glob("*.gds")}
    listed = set(EXPECTED) | {Path(file_name).stem for file_name, _ in BROKEN.values()}
    assert written == listed - {"absent"}
