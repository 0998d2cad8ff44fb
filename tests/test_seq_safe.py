import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "seq" / "seq_synth.json"
BROKEN = ROOT / "tests" / "cases" / "seq_both_series.json"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LIBERTY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

WRAPPER = """module seq_safety(input clk, input rst_n, input tx_en, output both_series);
  wire tx_series_on, tx_shunt_on, rx_series_on, rx_shunt_on;
  seq dut(.clk(clk), .rst_n(rst_n), .tx_en(tx_en), .tx_series_on(tx_series_on), .tx_shunt_on(tx_shunt_on),
          .rx_series_on(rx_series_on), .rx_shunt_on(rx_shunt_on));
  assign both_series = tx_series_on & rx_series_on;
endmodule
"""

PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"


@pytest.fixture(scope="module")
def netlist(seq_build):
    return NETLIST


def prove(netlist, workdir):
    # every flop becomes a free input, so the proof covers every register value
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found")
    cells = json.loads(netlist.read_text())["modules"]["seq"]["cells"].values()
    flops = sum(cell["type"].startswith("sky130_fd_sc_hd__df") for cell in cells)
    assert flops > 0, f"no flops in {netlist}"
    wrapper = Path(workdir) / "seq_safety.v"
    wrapper.write_text(WRAPPER)
    script = "; ".join([
        f"read_liberty -ignore_miss_func {LIBERTY}",
        f"read_json {netlist}",
        f"read_verilog {wrapper}",
        "hierarchy -check -top seq_safety",
        "flatten",
        "opt_clean",
        "select -assert-none t:sky130_*",
        f"select -assert-count {flops} t:$_DFF_*",
        "cutpoint t:$_DFF_*",
        f"select -assert-count {flops} t:$anyseq",
        "select -assert-none t:$_DFF* t:$_SDFF* t:$_ALDFF* t:$_DLATCH* t:$_SR_*",
        "sat -prove both_series 0 -show-inputs",
    ])
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    return result.returncode, result.stdout + result.stderr


def test_series_arms_never_both_on(netlist, tmp_path):
    code, log = prove(netlist, tmp_path)
    assert code == 0, log[-3000:]
    assert PROVED in log and DISPROVED not in log, log[-3000:]


def test_proof_fails_on_broken_netlist(tmp_path):
    assert json.loads(BROKEN.read_text())["comment"].startswith("Deliberate test bug")
    code, log = prove(BROKEN, tmp_path)
    assert code == 0, log[-3000:]
    assert DISPROVED in log and PROVED not in log, log[-3000:]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        prove(tmp_path / "absent.v", tmp_path)
