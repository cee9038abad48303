import importlib.util
from pathlib import Path

import pytest

from shatemp.reading import Constants, ReadingError

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("supply_post", ROOT / "benches" / "supply_post.py")
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

# T = 100 mu - 50 with lambda 1: a ratio of 1 reads 0 C, 3 to 1 reads 25 C.
TABLE = Constants(a=100.0, b=-50.0, c2=0.0, lam=1.0)
LOG = """ngspice output
fp_low = 1.0e6
fc_low = 1.0e6
ip_low = 1.0e-6
ic_low = 1.0e-6
fp_high = 3.0e6
fc_high = 1.0e6
ip_high = 1.0e-6
ic_high = 3.0e-6
"""


def write(folder, text):
    (folder / "run.log").write_text(text)
    return folder


@pytest.fixture
def run_folder(tmp_path):
    return write(tmp_path, LOG)


def test_split(run_folder):
    values = post.read_log(run_folder / "run.log")
    assert post.changes(values, TABLE) == pytest.approx((25.0, 25.0, 50.0))


def test_front_reads_currents_alone(tmp_path, monkeypatch, capsys):
    lines = [line for line in LOG.splitlines() if not line.startswith(("fp", "fc"))]
    write(tmp_path, "\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post, "Constants", lambda *values: TABLE)
    assert post.main(["--front"]) == 0
    assert capsys.readouterr().out.split() == ["supply_change_c", "=", "25"]


def test_whole_bench_needs_frequencies(tmp_path, monkeypatch, capsys):
    lines = [line for line in LOG.splitlines() if not line.startswith("fc_high")]
    write(tmp_path, "\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 1
    assert "fc_high" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["ip_high = nan", "ip_high = -1e-6", "ip_high = 1e-6x"])
def test_garbled_value_fails(tmp_path, line):
    write(tmp_path, LOG.replace("ip_high = 1.0e-6", line))
    with pytest.raises(ReadingError):
        post.read_log(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReadingError):
        post.read_log(tmp_path / "run.log")
