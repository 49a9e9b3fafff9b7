import subprocess

import numpy as np
import pytest

import rawfile

DECK = """* rc step
v1 a 0 pulse(0 1 0 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 1p 5n
write rc.raw time v(b) v(a)
.endc
.end
"""


@pytest.fixture
def rc_raw(tmp_path):
    (tmp_path / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rc.raw"


def test_rc_step(rc_raw):
    data = rawfile.read(rc_raw)
    assert set(data) == {"time", "v(b)", "v(a)"}
    value = np.interp(1e-9, data["time"], data["v(b)"])
    assert value == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(2e-9, data["time"], data["v(a)"]) == pytest.approx(1.0)


def test_cut_file_fails(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-100])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_text_without_data_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(empty)
