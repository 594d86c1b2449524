# ----------------------------------------------------------------------------
# test_rawfile.py    ngspice raw reader, whole and damaged files
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import make_cases  # noqa: E402
from tdcmeas import rawfile  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    make_cases.write(folder)
    return folder


@pytest.mark.parametrize("name", ["binary.raw", "ascii.raw"])
def test_whole_file(cases, name):
    plot = rawfile.vectors(cases / name)
    assert list(plot) == ["time", "v(sas)", "v(code0)"]
    assert plot["time"][3] == pytest.approx(3e-10)
    assert np.array_equal(plot["v(code0)"], [0, 1.2, 0, 1.2, 0, 1.2, 0, 1.2])


def test_empty_file_fails(cases):
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read(cases / "empty.raw")


def test_truncated_file_fails(cases):
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cases / "truncated.raw")


def test_header_only_fails(cases, tmp_path):
    text = (cases / "binary.raw").read_bytes()
    cut = text[:text.index(b"Variables:")]
    (tmp_path / "header.raw").write_bytes(cut)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "header.raw")
