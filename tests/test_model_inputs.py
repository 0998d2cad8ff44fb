import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import model
from test_model import STRAPS, simple_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_params"
SOURCES = (ROOT / "model" / "gleam_antenna.sv", ROOT / "rtl" / "seq.sv")

SUPPLY_MESSAGE = re.compile(r"gleam_antenna_core: vdd (\S+) V is outside 1\.62 to 1\.98 V")
FIT_WARNING = re.compile(r"gleam_antenna_core: warning: vdd (\S+) V differs from vdd_fit (\S+) V")

# settled gains of the typical fit at 1.8 V, as the sequencer bench reads them
TRANSMIT_DB = -0.503
RECEIVE_DB = -0.718

TRANSMIT, RECEIVE, ISOLATE = "1001", "0110", "0101"


def simulate(tmp_path, bench, *plusargs, top="inputs_tb"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    source = tmp_path / f"{top}.sv"
    source.write_text(bench)
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
                               str(source), *map(str, SOURCES)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=tmp_path)


def samples(output, count):
    """(time, enables, ant_out, rx) of each 'sample' line, which must number count"""
    found = []
    for line in output.splitlines():
        if line.startswith("sample "):
            _, time, enables, ant_out, rx = line.split()
            found.append((float(time), enables, float(ant_out), float(rx)))
    assert len(found) == count, output
    return found


def db(amplitude):
    return 20 * math.log10(amplitude / 0.1)


def finite(*values):
    return all(math.isfinite(value) for value in values)


# supply

SUPPLY_BENCH = """`timescale 1ns / 1ps
module inputs_tb;
  logic clk = 1'b0, rst_n = 1'b1, tx_en = 1'b1;
  real vdd = {vdd};
  real tx = 0.1, ant = 0.0;
  real ant_out, rx;

  gleam_antenna dut (.tx(tx), .ant(ant), .ant_out(ant_out), .rx(rx), .tx_en(tx_en), .clk(clk), .rst_n(rst_n),
                     .vdd({port}));

  always #15.625 clk = !clk;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  initial begin
{schedule}
  end

  initial begin
    repeat ({count}) begin
      #10;
      $display("sample %.1f %b%b%b%b %g %g", $realtime, dut.on_txser, dut.on_txsh, dut.on_rxser, dut.on_rxsh,
               ant_out, rx);
    end
    $finish;
  end
endmodule
"""


def run_supply(tmp_path, vdd, schedule=(), count=40, connected=True, plusargs=()):
    lines, now = [], 0.0
    for time, value in schedule:
        lines.append(f"    #{time - now} vdd = {value};")
        now = time
    bench = SUPPLY_BENCH.format(vdd=vdd, port="vdd" if connected else "", schedule="\n".join(lines) or "    ;",
                                count=count)
    result = simulate(tmp_path, bench, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return samples(result.stdout, count), result.stdout


@pytest.mark.parametrize("vdd, connected", [("0.0", True), ("0.0", False), ("1.5", True), ("2.1", True),
                                             ("$sqrt(-1.0)", True)],
                         ids=["0V", "unconnected", "1.5V", "2.1V", "nan"])
def test_supply_out_of_range_gives_no_number(tmp_path, vdd, connected):
    found, output = run_supply(tmp_path, vdd, connected=connected)
    for time, enables, ant_out, rx in found:
        assert math.isnan(ant_out) and math.isnan(rx), (time, ant_out, rx)
    messages = SUPPLY_MESSAGE.findall(output)
    assert len(messages) == 1, output
    if vdd.startswith("$sqrt"):
        assert math.isnan(float(messages[0]))
    else:
        assert float(messages[0]) == float(vdd)


@pytest.mark.parametrize("vdd", [1.8, 1.62, 1.98])
def test_supply_in_range_is_solved(tmp_path, vdd):
    found, output = run_supply(tmp_path, vdd)
    assert not SUPPLY_MESSAGE.search(output), output
    for time, enables, ant_out, rx in found:
        assert finite(ant_out, rx), (time, ant_out, rx)
    time, enables, ant_out, rx = found[-1]
    assert enables == TRANSMIT
    if vdd == 1.8:
        assert db(ant_out) == pytest.approx(TRANSMIT_DB, abs=0.01)


def test_supply_leaving_and_returning(tmp_path):
    schedule = [(300, 1.5), (350, 1.4), (400, 1.8), (500, 2.1), (550, 1.8)]
    found, output = run_supply(tmp_path, 1.8, schedule, count=70)
    by_time = {time: (ant_out, rx) for time, enables, ant_out, rx in found}
    for time, (ant_out, rx) in by_time.items():
        if 300 < time < 400 or 500 < time < 550:
            assert math.isnan(ant_out) and math.isnan(rx), (time, ant_out, rx)
        elif time > 250 and time not in (300, 400, 500, 550):
            assert finite(ant_out, rx), (time, ant_out, rx)

    # one message each time the supply leaves, none while it stays out
    assert [float(vdd) for vdd in SUPPLY_MESSAGE.findall(output)] == [1.5, 2.1], output

    settled = db(by_time[290][0])
    assert settled == pytest.approx(TRANSMIT_DB, abs=0.01)
    assert db(by_time[490][0]) == pytest.approx(settled, abs=0.001)
    assert db(by_time[700][0]) == pytest.approx(settled, abs=0.001)


# supply against the fit

@pytest.mark.parametrize("vdd_fit, vdd, warned", [
    (None, 1.8005, False), (None, 1.8015, True), (None, 1.7, True), (1.62, 1.62, False), (1.62, 1.8, True)])
def test_vdd_apart_from_vdd_fit_warns_once(tmp_path, vdd_fit, vdd, warned):
    plusargs = []
    if vdd_fit is not None:
        (tmp_path / "fit.params").write_text(model.parameter_file(simple_parameters(), STRAPS, vdd_fit))
        plusargs.append("+gleam_params=fit.params")

    # the supply moves once more inside the range, with no second warning
    found, output = run_supply(tmp_path, vdd, [(300, vdd + 0.0004)], plusargs=plusargs)
    for time, enables, ant_out, rx in found:
        assert finite(ant_out, rx), (time, ant_out, rx)
    assert not SUPPLY_MESSAGE.search(output), output
    warnings = FIT_WARNING.findall(output)
    if warned:
        assert len(warnings) == 1, output
        assert float(warnings[0][0]) == vdd
        assert float(warnings[0][1]) == (1.8 if vdd_fit is None else vdd_fit)
    else:
        assert warnings == [], output


# parameter file

LOAD_BENCH = """`timescale 1ns / 1ps
module inputs_tb;
  real vdd = 1.8;
  real tx = 0.1, ant = 0.0;
  real ant_out, rx;

  gleam_antenna_core core (.tx(tx), .ant(ant), .ant_out(ant_out), .rx(rx), .on_txser(1'b1), .on_txsh(1'b0),
                           .on_rxser(1'b0), .on_rxsh(1'b1), .vdd(vdd));

  initial begin
    #1;
    $display("loaded vdd_fit %g ron_0 %g tau_ns_3 %g conduction_18 %g", core.vdd_fit, core.ron[0], core.tau_ns[3],
             core.conduction[18]);
    $finish;
  end
endmodule
"""


def load(tmp_path, text):
    (tmp_path / "fit.params").write_text(text)
    return simulate(tmp_path, LOAD_BENCH, "+gleam_params=fit.params")


@pytest.mark.parametrize("case, name", [
    ("ron_repeated", "ron_1"), ("conduction_suffixed", "conduction_18x"), ("ron_suffixed", "ron_1b"),
    ("name_missing", "vdd_fit"), ("name_unknown", "vdd")])
def test_parameter_file_refused(tmp_path, case, name):
    result = load(tmp_path, (CASES / f"{case}.params").read_text())
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "loaded" not in output
    fatal = [line for line in output.splitlines() if line.startswith("FATAL")]
    assert len(fatal) == 1, output
    assert re.search(rf"(?<![\w]){name}(?![\w])", fatal[0]), fatal[0]


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_parameter_file_of_measure_model_loads(tmp_path, order):
    parameters = simple_parameters(ron_txser=4.25, tau_ns_rxsh=7.5)
    lines = model.parameter_file(parameters, STRAPS, 1.62).splitlines()
    if order == "reversed":
        lines.reverse()
    result = load(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 0, result.stdout + result.stderr
    loaded = re.search(r"^loaded vdd_fit (\S+) ron_0 (\S+) tau_ns_3 (\S+) conduction_18 (\S+)$", result.stdout, re.M)
    assert loaded, result.stdout
    assert [float(value) for value in loaded.groups()] == [1.62, 4.25, 7.5, parameters["conduction_18"]]


# reset and mode

RESET_BENCH = """`timescale 1ns / 1ps
module inputs_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tx_en = 1'b1;
  real vdd = 1.8;
  real tx = 0.1, ant = 0.1;
  real ant_out, rx;

  gleam_antenna dut (.tx(tx), .ant(ant), .ant_out(ant_out), .rx(rx), .tx_en(tx_en), .clk(clk), .rst_n(rst_n),
                     .vdd(vdd));

  initial begin
    #100;
    forever #15.625 clk = !clk;
  end

  initial #200.3 rst_n = 1'b1;

  task automatic sample();
    $display("sample %.3f %b%b%b%b %g %g", $realtime, dut.on_txser, dut.on_txsh, dut.on_rxser, dut.on_rxsh, ant_out, rx);
  endtask

  initial begin
    #0.001 sample();
    repeat (22) #5 sample();
    #290 ant = 0.0;
    #1 sample();
    $finish;
  end
endmodule
"""


def test_reset_low_from_time_zero_holds_isolate(tmp_path):
    result = simulate(tmp_path, RESET_BENCH)
    assert result.returncode == 0, result.stdout + result.stderr
    found = samples(result.stdout, 24)

    # up to 110 ns, before the first clock edge at 115.625 ns
    for time, enables, ant_out, rx in found[:-1]:
        assert time < 115.625
        assert enables == ISOLATE, (time, enables)
        assert finite(ant_out, rx), (time, ant_out, rx)
        assert db(ant_out) < -20 and db(rx) < -20, (time, ant_out, rx)

    # transmit made after the release
    time, enables, ant_out, rx = found[-1]
    assert enables == TRANSMIT
    assert db(ant_out) == pytest.approx(TRANSMIT_DB, abs=0.01)


UNKNOWN_MODE_BENCH = """`timescale 1ns / 1ps
module inputs_tb;
  logic clk = 1'b0, rst_n = 1'b1;
  logic tx_en;
  real vdd = 1.8;
  real tx = {tx}, ant = {ant};
  real ant_out, rx;
  int edges = 0;

  gleam_antenna dut (.tx(tx), .ant(ant), .ant_out(ant_out), .rx(rx), .tx_en(tx_en), .clk(clk), .rst_n(rst_n),
                     .vdd(vdd));

  always #15.625 clk = !clk;

  initial begin
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
  end

  // known 1 ns after edge {known_edge}
  always @(posedge clk) begin
    edges++;
    if (edges == {known_edge})
      #1 tx_en = 1'b{level};
  end

  always @(posedge clk) begin
    #2;
    $display("sample %.3f %b%b%b%b %g %g", $realtime, dut.on_txser, dut.on_txsh, dut.on_rxser, dut.on_rxsh, ant_out, rx);
    if (edges == {last_edge})
      $finish;
  end
endmodule
"""

KNOWN_EDGE = 12
LAST_EDGE = 24

# edges from a tx_en edge to its make: the synchroniser, the break and the dwell
LATENCY = 2 + 1 + 2


@pytest.mark.parametrize("level", [1, 0], ids=["transmit", "receive"])
def test_mode_unknown_at_release_then_known(tmp_path, level):
    bench = UNKNOWN_MODE_BENCH.format(tx=0.1 if level else 0.0, ant=0.0 if level else 0.1, level=level,
                                      known_edge=KNOWN_EDGE, last_edge=LAST_EDGE)
    result = simulate(tmp_path, bench)
    assert result.returncode == 0, result.stdout + result.stderr
    found = samples(result.stdout, LAST_EDGE)
    for edge, (time, enables, ant_out, rx) in enumerate(found, 1):
        if edge <= KNOWN_EDGE:
            assert enables == ISOLATE or "x" in enables, (edge, time, enables)
        if edge >= KNOWN_EDGE + LATENCY:
            assert enables == (TRANSMIT if level else RECEIVE), (edge, time, enables)
            assert finite(ant_out, rx), (edge, time, ant_out, rx)

    # gates settled seven clocks after the make
    time, enables, ant_out, rx = found[-1]
    if level:
        assert db(ant_out) == pytest.approx(TRANSMIT_DB, abs=0.01)
    else:
        assert db(rx) == pytest.approx(RECEIVE_DB, abs=0.01)


# the sequencer's guarded make against the plain one, for known levels

GUARDED = """      if (count != '0)
        count <= count - 1'b1;
      else if (sync_mode || !sync_mode)
        state <= {sync_mode, !sync_mode};
"""
PLAIN = """      if (count == '0)
        state <= {sync_mode, !sync_mode};
      else
        count <= count - 1'b1;
"""


def prove_equivalent(tmp_path, gold, gate):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found")
    for name, text in (("seq_gold", gold), ("seq_gate", gate)):
        assert text.count("module seq #(") == 1
        (tmp_path / f"{name}.sv").write_text(text.replace("module seq #(", f"module {name} #("))
    script = "; ".join([
        "read_slang seq_gold.sv --top seq_gold",
        "read_slang seq_gate.sv --top seq_gate",
        "proc",
        "async2sync",
        "equiv_make seq_gold seq_gate equiv",
        "hierarchy -top equiv",
        "equiv_simple -seq 4",
        "equiv_induct -seq 4",
        "equiv_status -assert",
    ])
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


def test_guarded_make_equals_the_plain_make(tmp_path):
    text = (ROOT / "rtl" / "seq.sv").read_text()
    assert text.count(GUARDED) == 1
    code, output = prove_equivalent(tmp_path, text.replace(GUARDED, PLAIN), text)
    assert code == 0, output[-2000:]
    assert "Equivalence successfully proven!" in output


def test_equivalence_proof_finds_a_swapped_make(tmp_path):
    text = (ROOT / "rtl" / "seq.sv").read_text()
    swapped = PLAIN.replace("{sync_mode, !sync_mode}", "{!sync_mode, sync_mode}")
    code, output = prove_equivalent(tmp_path, text.replace(GUARDED, swapped), text)
    assert code != 0
    assert "unproven $equiv cells" in output
