import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "typical_results.py"
CASE = ROOT / "tests" / "cases" / "typical"


def run(tmp_path, values_text=None, config=CASE / "config.toml"):
    runs = tmp_path / "runs"
    (runs / "spec").mkdir(parents=True)
    if values_text is not None:
        (runs / "spec" / "values.csv").write_text(values_text)
    output = tmp_path / "typical" / "results.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--config", str(config),
                             "--label", "the test run", "-o", str(output)], capture_output=True, text=True)
    return result, output


def rows(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found[cells[0]] = cells[1:]
    return found


def values():
    return (CASE / "values.csv").read_text()


def test_known_table(tmp_path):
    result, output = run(tmp_path, values())
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "Figures of the test run, at tt" in text
    found = rows(text)
    assert list(found) == ["`tx_il`", "`isolation_stretch` (stretch)", "`compression_mismatch`", "`model_tx_il`",
                           "`function_tt`", "`logic_bench`"]
    assert found["`tx_il`"] == ["`tx_sparams.tx_il_db`", "0.502 dB", "at most 1.5", "met",
                                "extracted core with its straps, extracted drivers"]
    assert found["`isolation_stretch` (stretch)"][1:4] == ["44.06 dB", "at least 50", "not met"]
    assert found["`compression_mismatch`"][1:4] == ["0.019 dB (tt sample 2)", "at most 1", "met"]
    assert found["`function_tt`"][1:] == ["2", "at most 0", "not met",
                                          "extracted core with its straps, extracted drivers, synthesised sequencer"]
    assert found["`logic_bench`"][1:] == ["0", "at most 0", "met", "sequencer RTL around the real-number model"]


def test_row_with_no_value_is_not_measured(tmp_path):
    result, output = run(tmp_path, values())
    assert result.returncode == 0, result.stderr
    assert rows(output.read_text())["`model_tx_il`"] == [
        "`model.tx_il_delta_db`", "", "at least -0.25 and at most 0.25", "not measured",
        "real-number model fitted to the extracted core"]


def test_worst_sample_in_either_order(tmp_path):
    lines = values().splitlines()
    samples = [line for line in lines if line.startswith("compression_mismatch")]
    others = [line for line in lines[1:] if not line.startswith("compression_mismatch")]
    result, output = run(tmp_path, "\n".join([lines[0]] + samples[::-1] + others) + "\n")
    assert result.returncode == 0, result.stderr
    assert rows(output.read_text())["`compression_mismatch`"][1] == "0.019 dB (tt sample 2)"


def test_missing_values_fail(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 1 and "values.csv" in result.stderr
    assert not output.exists()


def test_garbled_value_fails(tmp_path):
    result, output = run(tmp_path, values().replace("0.502", "0.5O2"))
    assert result.returncode == 1 and "cannot read value" in result.stderr
    assert not output.exists()


def test_garbled_header_fails(tmp_path):
    result, output = run(tmp_path, values().replace("row,where,value", "row;where;value"))
    assert result.returncode == 1 and "lacks the columns" in result.stderr
    assert not output.exists()


def test_empty_values_fail(tmp_path):
    result, output = run(tmp_path, "row,where,value,unit,netlist\n")
    assert result.returncode == 1 and "no figures" in result.stderr


def test_figure_at_another_corner_fails(tmp_path):
    result, output = run(tmp_path, values() + "tx_il,ss_hot,0.64,dB,configured\n")
    assert result.returncode == 1 and "ss_hot" in result.stderr


def test_schematic_run_of_an_extracted_row_fails(tmp_path):
    result, output = run(tmp_path, values().replace("tx_il,tt,0.502,dB,configured", "tx_il,tt,0.502,dB,schematic"))
    assert result.returncode == 1 and "tx_il" in result.stderr


def test_bench_of_unknown_netlist_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASE / "config.toml").read_text().replace("seq_bench.failures", "absent_bench.failures"))
    result, output = run(tmp_path, values().replace("logic_bench", "other"), config)
    assert result.returncode == 1 and "absent_bench" in result.stderr


def test_every_bench_of_the_configuration_has_a_netlist():
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        import typical_results
        specs, _ = typical_results.read_specs(ROOT / "signoff" / "gleam_antenna.toml")
    finally:
        sys.path.remove(str(ROOT / "scripts"))
    for spec in specs.values():
        assert typical_results.netlist(spec)
