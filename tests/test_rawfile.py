import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from shatemp.edges import crossings
from shatemp.rawfile import RawFileError, read_raw

DECK = Path(__file__).parent / "cases" / "rawfile_rc.sp"
NAMES = ["time", "v(fp)", "v(out)", "i(vmeas)"]


# The raw files are made from the deck at test time, so no waveform is committed.
@pytest.fixture(scope="module")
def made(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rawfile_rc")
    shutil.copy(DECK, folder / DECK.name)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


BINARY = "rawfile_rc.raw"
ASCII = "rawfile_rc_ascii.raw"


# NGSPICE FILES
@pytest.mark.parametrize("name", [BINARY, ASCII])
def test_reads_rc_transient(made, name):
    signals = read_raw(made / name, required=NAMES)
    assert list(signals) == NAMES
    time = signals["time"]
    assert time.size == 99
    assert time[0] == 0 and time[-1] == pytest.approx(1e-6)

    # 10 ns rise to 1.2 V crosses 0.6 V at 5 ns, the fall from 250 ns at 255 ns
    assert crossings(time, signals["v(fp)"], 0.6, "rising")[0] == pytest.approx(5e-9, rel=1e-6)
    assert crossings(time, signals["v(fp)"], 0.6, "falling")[0] == pytest.approx(255e-9, rel=1e-6)

    current = (signals["v(fp)"] - signals["v(out)"]) / 10e3
    assert np.max(np.abs(signals["i(vmeas)"] - current)) < 1e-12
    assert np.max(signals["i(vmeas)"]) > 50e-6


def test_binary_and_ascii_agree(made):
    binary, text = read_raw(made / BINARY), read_raw(made / ASCII)
    for name in NAMES:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12, atol=1e-24)


# BAD FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(made):
    with pytest.raises(RawFileError, match=r"v\(fc\)"):
        read_raw(made / BINARY, required=["time", "v(fc)"])


@pytest.mark.parametrize("name", [BINARY, ASCII])
@pytest.mark.parametrize("keep", [0.95, 0.6])
def test_cut_data_fails(made, tmp_path, name, keep):
    content = (made / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(content[: int(len(content) * keep)])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


@pytest.mark.parametrize("name", [BINARY, ASCII])
def test_cut_header_fails(made, tmp_path, name):
    content = (made / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(content[: content.index(b"Variables:") + 30])
    with pytest.raises(RawFileError, match="header cut or garbled"):
        read_raw(cut)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 99", b"No. Points: ninety", "not an integer"),
        (b"No. Variables: 4", b"No. Variables: 5", "variable lines"),
        (b"Flags: real", b"Flags: complex", "not real"),
        (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "garbled variable line"),
        (b"Plotname:", b"Plot name", "no field"),
    ],
)
def test_garbled_header_fails(made, tmp_path, old, new, message):
    content = (made / BINARY).read_bytes()
    assert old in content
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(garbled)


def test_garbled_ascii_value_fails(made, tmp_path):
    lines = (made / ASCII).read_text().splitlines(keepends=True)
    row = next(index for index, line in enumerate(lines) if line.startswith(" 40\t"))
    lines[row + 2] = "\t1.2e-0x\n"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("".join(lines))
    with pytest.raises(RawFileError, match="garbled value"):
        read_raw(garbled)

