import pytest

from test_model_inputs import ISOLATE, RECEIVE, RECEIVE_DB, TRANSMIT, TRANSMIT_DB, db, simulate as run_bench

PERIOD = 31.25

# rising edges from a tx_en change to its make: two in the synchroniser, the break, and the dwell of two
LATENCY = 5

BENCH = """`timescale 1ns / 1ps
module timing_tb;
  logic clk = 1'b0, rst_n = 1'b1, tx_en = 1'b{mode};
  logic running = 1'b1;
  real vdd = 1.8;
  real tx = {tx}, ant = {ant};
  real ant_out, rx;
  int edges = 0;

  gleam_antenna dut (.tx(tx), .ant(ant), .ant_out(ant_out), .rx(rx), .tx_en(tx_en), .clk(clk), .rst_n(rst_n),
                     .vdd(vdd));

  // a stopped clock holds the level it had
  always #(PERIOD / 2) if (running) clk = !clk;

  always @(posedge clk) begin
    edges++;
    #2 $display("edge %0d %.3f %b%b%b%b %g %g", edges, $realtime, dut.on_txser, dut.on_txsh, dut.on_rxser,
                dut.on_rxsh, ant_out, rx);
  end

  always #2.5 $display("sample %.3f %b %b %b%b%b%b %g %g", $realtime, clk, tx_en, dut.on_txser, dut.on_txsh,
                       dut.on_rxser, dut.on_rxsh, ant_out, rx);

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  initial begin
{schedule}
    #({end} - $realtime) $finish;
  end
endmodule
""".replace("PERIOD", str(PERIOD))


def rising(edge):
    """time of rising edge number edge, counted from 1"""
    return PERIOD / 2 + PERIOD * (edge - 1)


def simulate(tmp_path, mode, schedule, end):
    lines, now = [], 0.0
    for time, statement in sorted(schedule):
        lines.append(f"    #{time - now:.3f} {statement};")
        now = time
    bench = BENCH.format(mode=mode, tx=0.1 if mode else 0.0, ant=0.0 if mode else 0.1,
                         schedule="\n".join(lines) or "    ;", end=end)
    result = run_bench(tmp_path, bench, top="timing_tb")
    assert result.returncode == 0, result.stdout + result.stderr

    edges, samples = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("edge "):
            _, edge, time, enables, ant_out, rx = line.split()
            edges[int(edge)] = (float(time), enables, float(ant_out), float(rx))
        elif line.startswith("sample "):
            _, time, clock, pin, enables, ant_out, rx = line.split()
            samples.append((float(time), clock, pin, enables, float(ant_out), float(rx)))
    assert edges and samples, result.stdout
    return edges, samples


def gain(mode, ant_out, rx):
    return db(ant_out if mode else rx)


# reset released at 21 ns: transmit or receive is made at edge 5 and its gates have settled by edge 13
MADE = 5
SETTLED = 13


def made(mode):
    return TRANSMIT if mode else RECEIVE


# stopped clock, 5 ns after the rising or the falling edge of clock 14

def stop_at(level):
    return rising(SETTLED + 1) + 5.0 + (0.0 if level else PERIOD / 2)


@pytest.mark.parametrize("level", [0, 1], ids=["held_low", "held_high"])
@pytest.mark.parametrize("mode", [1, 0], ids=["transmit", "receive"])
def test_stopped_clock_freezes_the_mode(tmp_path, mode, level):
    stop = stop_at(level)
    resume = stop + 1000.0
    schedule = [(stop, "running = 1'b0"), (resume, "running = 1'b1"),
                (resume, f"tx = {0.1 if not mode else 0.0}"), (resume, f"ant = {0.1 if mode else 0.0}")]

    # the mode pin changes five times while the clock is stopped, and ends on the other mode
    for number, time in enumerate([stop + 50, stop + 200, stop + 300, stop + 500, stop + 600]):
        schedule.append((time, f"tx_en = 1'b{(mode + number + 1) % 2}"))
    edges, samples = simulate(tmp_path, mode, schedule, resume + 12 * PERIOD)

    frozen = [sample for sample in samples if stop < sample[0] < resume]
    assert len(frozen) >= 399
    assert {sample[1] for sample in frozen} == {str(level)}
    assert {sample[2] for sample in frozen} == {"0", "1"}
    assert [edge for edge, (time, *_) in edges.items() if stop < time < resume] == []
    for time, clock, pin, enables, ant_out, rx in frozen:
        assert enables == made(mode), (time, enables)
        assert gain(mode, ant_out, rx) == pytest.approx(TRANSMIT_DB if mode else RECEIVE_DB, abs=0.01), time

    # a clock held high falls first, so its first rising edge comes half a period later
    first = min(edge for edge, (time, *_) in edges.items() if time > resume)
    delay = edges[first][0] - 2.0 - resume
    assert (PERIOD / 2 < delay <= PERIOD) if level else (0.0 < delay <= PERIOD / 2), delay

    # then the change as from a running clock
    other = made(1 - mode)
    assert [edges[first + number][1] for number in range(LATENCY)] == [made(mode)] * 2 + [ISOLATE] * 2 + [other]
    assert gain(1 - mode, *edges[max(edges)][2:]) == pytest.approx(RECEIVE_DB if mode else TRANSMIT_DB, abs=0.01)


def test_stopped_clock_holds_isolate_in_a_change(tmp_path):
    # tx_en falls 1 ns after edge 14, the break comes at edge 17, and the clock stops low after it
    change = rising(SETTLED + 1) + 1.0
    stop = rising(SETTLED + 4) + 20.0
    resume = stop + 1000.0
    schedule = [(change, "tx_en = 1'b0"), (stop, "running = 1'b0"), (resume, "running = 1'b1")]
    edges, samples = simulate(tmp_path, 1, schedule, resume + 12 * PERIOD)

    assert edges[SETTLED + 3][1] == TRANSMIT and edges[SETTLED + 4][1] == ISOLATE
    frozen = [sample for sample in samples if stop < sample[0] < resume]
    assert len(frozen) >= 399
    for time, clock, pin, enables, ant_out, rx in frozen:
        assert clock == "0" and enables == ISOLATE, (time, clock, enables)
        assert db(ant_out) < -20 and db(rx) < -20, (time, ant_out, rx)

    # the rest of the dwell comes after the restart
    assert edges[SETTLED + 5][0] > resume
    assert edges[SETTLED + 5][1] == ISOLATE and edges[SETTLED + 6][1] == RECEIVE


# tx_en pulse shorter than a clock, against the made mode

WIDTH = 20.0
SPANNED = SETTLED + 2


@pytest.mark.parametrize("mode", [1, 0], ids=["low_in_transmit", "high_in_receive"])
def test_short_pulse_between_edges_is_missed(tmp_path, mode):
    start = rising(SPANNED - 1) + 2.0
    assert start + WIDTH < rising(SPANNED)
    schedule = [(start, f"tx_en = 1'b{1 - mode}"), (start + WIDTH, f"tx_en = 1'b{mode}")]
    edges, samples = simulate(tmp_path, mode, schedule, rising(SPANNED + 12) + 5)

    for edge in range(MADE, max(edges) + 1):
        assert edges[edge][1] == made(mode), (edge, edges[edge])
    for time, clock, pin, enables, ant_out, rx in samples:
        if time > rising(SETTLED):
            assert gain(mode, ant_out, rx) == pytest.approx(TRANSMIT_DB if mode else RECEIVE_DB, abs=0.01), time


@pytest.mark.parametrize("width", [WIDTH, 2.0])
@pytest.mark.parametrize("mode", [1, 0], ids=["low_in_transmit", "high_in_receive"])
def test_short_pulse_across_an_edge_cuts_the_mode_for_two_clocks(tmp_path, mode, width):
    start = rising(SPANNED) - width / 2
    schedule = [(start, f"tx_en = 1'b{1 - mode}"), (start + width, f"tx_en = 1'b{mode}")]
    edges, samples = simulate(tmp_path, mode, schedule, rising(SPANNED + 12) + 5)

    # the break two edges after the spanned one, the make again after the dwell
    cut = [edge for edge in range(MADE, max(edges) + 1) if edges[edge][1] != made(mode)]
    assert cut == [SPANNED + 2, SPANNED + 3]
    assert all(edges[edge][1] == ISOLATE for edge in cut)
    assert gain(mode, *edges[SPANNED + 3][2:]) < -20, edges[SPANNED + 3]

    # the path is more than 0.1 dB off from the break until its gates have turned again after the make
    settled = TRANSMIT_DB if mode else RECEIVE_DB
    lost = [time for time, clock, pin, enables, ant_out, rx in samples
            if time > rising(SETTLED) and abs(gain(mode, ant_out, rx) - settled) > 0.1]
    assert rising(SPANNED + 2) < min(lost) <= rising(SPANNED + 2) + 5.0, lost
    assert rising(SPANNED + 4) < max(lost) <= rising(SPANNED + 4) + 15.0, lost
    assert gain(mode, *edges[SPANNED + 6][2:]) == pytest.approx(settled, abs=0.01)
