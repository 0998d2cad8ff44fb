import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot"]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_record_points_of_the_corners_run(case):
    assert datasheet_plots.record_points(case / "points", CORNERS) == {"tt": [0.05, 0.2, 0.4, 0.6, 0.9, 1.2, 1.6]}


def test_record_point_missing_or_garbled_fails(case):
    log = case / "points" / "compression_sweep" / "tt" / "post.log"
    text = log.read_text()
    log.write_text(text.replace("compression_24dbm_db = 0.9\n", ""))
    with pytest.raises(datasheet_plots.PlotError, match="compression_24dbm_db"):
        datasheet_plots.record_points(case / "points", CORNERS)
    log.write_text(text.replace("= 0.2", "= 0.2.1"))
    with pytest.raises(datasheet_plots.PlotError, match="cannot read"):
        datasheet_plots.record_points(case / "points", CORNERS)
    with pytest.raises(datasheet_plots.PlotError, match="holds no corner"):
        datasheet_plots.record_points(case / "run", CORNERS)


def test_transient_points(case):
    assert datasheet_plots.transient_points(case / "run", CORNERS) == {"tt": 0.011, "ss_hot": 0.018}
    with pytest.raises(datasheet_plots.PlotError, match="no figure at ff_hot"):
        datasheet_plots.transient_points(case / "run", CORNERS + ["ff_hot"])


def test_plots_written(case, tmp_path):
    runs = case / "run"
    datasheet_plots.sparams(runs, CORNERS, tmp_path / "sparams.png", "run of test")
    datasheet_plots.return_loss(runs, CORNERS, tmp_path / "return_loss.png", "run of test")
    datasheet_plots.compression(runs, runs, CORNERS, tmp_path / "compression.png", "run of test",
                                "run of test", case / "points", "points of test")
    for name in ("sparams", "return_loss", "compression"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000


def test_missing_inputs_fail(case, tmp_path):
    (case / "run" / "model" / "ss_hot" / "model_sweep.txt").unlink()
    with pytest.raises(datasheet_plots.PlotError, match="model_sweep.txt does not exist"):
        datasheet_plots.compression(case / "run", case / "run", CORNERS, tmp_path / "c.png", "a", "a")
    (case / "run" / "tx_sparams" / "tt" / "tx.s3p").unlink()
    with pytest.raises(datasheet_plots.PlotError, match="tx.s3p does not exist"):
        datasheet_plots.return_loss(case / "run", CORNERS, tmp_path / "r.png", "a")
    assert datasheet_plots.main(["--runs", str(case / "run"), "--label", "a", "--config",
                                 str(case / "config.toml"), "--out", str(tmp_path)]) == 1
