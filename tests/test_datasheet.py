# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet generator on broken runs
# ---------------------------------------------------------------------------

import json
import pathlib
import shutil
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet.py"
CASES  = ROOT / "tests" / "cases"

TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
F0_ABOUT   = "oscillation frequency at code 4 with the amplitude loop settled"


def generate(run, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--label", "test run",
                           "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def make_run(path, table=""):
    for name in ("thaquadexciter", "core"):
        (path / name / "spec").mkdir(parents=True)
        report = {"name": name, "verdict": "OPEN", "not_run": [], "figures": {},
                  "checks": {"spec": {"items": []}}}
        (path / name / "report.json").write_text(json.dumps(report))
        (path / name / "spec" / "table.md").write_text(table)
    return path


def test_missing_run_folder(tmp_path):
    result = generate(tmp_path / "signoff", tmp_path / "doc")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_garbled_values(tmp_path):
    run = make_run(tmp_path / "signoff")
    shutil.copy(CASES / "garbled_values.csv", run / "thaquadexciter" / "spec" / "values.csv")

    result = generate(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "values.csv:3: cannot parse '16#9.233'" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_blank_worst(tmp_path):
    table = (TABLE_HEAD + f"| {F0_ABOUT} | at least 150, at most 260 |  | kHz | ss_cold "
             "| 169.23 | 215.47 | met |\n")
    run = make_run(tmp_path / "signoff", table)
    (run / "thaquadexciter" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nf0,tt,191.389,kHz,schematic\n")

    result = generate(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "table.md:3: Worst of row f0: cannot parse ''" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_missing_column(tmp_path):
    run = make_run(tmp_path / "signoff", "| Row | Limit | Worst | Unit | Where | Status |\n")
    (run / "thaquadexciter" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")

    result = generate(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "table.md: no column Least, Greatest" in result.stderr
    assert not (tmp_path / "doc").exists()
