import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "readme_results.py"
VALUES = ROOT / "tests" / "cases" / "results_values.csv"
SPECS = """
[[cell]]
name = "core"
layout = "core.gds"

[[spec]]
name = "tx_il"
figure = "tx_sparams.tx_il_db"
max = 1.5
about = "Tx loss"

[[spec]]
name = "isolation"
figure = "tx_sparams.iso_ant_rx_db"
min = 25
about = "isolation"

[[spec]]
name = "model_tx_il"
figure = "model.tx_il_delta_db"
min = -0.25
max = 0.25
about = "model delta"

[[spec]]
name = "idle_current"
figure = "idle.idle_ua"
max = 1.0
about = "idle"
"""


def run(tmp_path, values=VALUES, readme_text=None):
    config = tmp_path / "config.toml"
    config.write_text(SPECS)
    readme = tmp_path / "README.md"
    readme.write_text(readme_text if readme_text is not None else
                      "# x\n\n<!-- results: written by scripts/readme_results.py; edit the script, "
                      "not this table -->\nold\n<!-- end of results -->\n\nafter\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--values", str(values), "--config",
                             str(config), "--readme", str(readme), "--label", "of test"],
                            capture_output=True, text=True)
    return result, readme.read_text()


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| `{name}`"))


def test_worst_of_each_row(tmp_path):
    result, text = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| 0.71 dB | ss_hot | extracted | at most 1.5 |" in row(text, "tx_il")
    assert "| 45.2 dB | ss_hot |" in row(text, "isolation")
    assert "| -0.2 dB | ss_hot |" in row(text, "model_tx_il")
    assert "not run" in row(text, "idle_current")
    assert "old" not in text and text.endswith("<!-- end of results -->\n\nafter\n")
    assert "In this run `core` was simulated from its extracted layout" in text


def test_worst_in_the_other_order(tmp_path):
    values = tmp_path / "values.csv"
    lines = VALUES.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    result, text = run(tmp_path, values)
    assert result.returncode == 0, result.stderr
    assert "| 0.71 dB | ss_hot |" in row(text, "tx_il")
    assert "| 45.2 dB | ss_hot |" in row(text, "isolation")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("0.71", "abc"))
    result, text = run(tmp_path, values)
    assert result.returncode == 1 and "cannot read value" in result.stderr
    assert "old" in text


def test_missing_values_fail(tmp_path):
    result, _ = run(tmp_path, tmp_path / "absent.csv")
    assert result.returncode == 1


def test_missing_markers_fail(tmp_path):
    result, _ = run(tmp_path, readme_text="# x\n")
    assert result.returncode == 1 and "markers" in result.stderr
