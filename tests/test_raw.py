import subprocess

import numpy as np
import pytest

from tuprise import raw

from .rawfiles import write_ascii, write_binary


def columns():
    time = np.linspace(0, 100e-9, 201)
    return {"time": time, "v(out)": 1.65 + 0.01 * np.sin(2 * np.pi * 50e6 * time), "i(vsupply)": -0.02 * np.ones_like(time)}


@pytest.mark.parametrize("writer", [write_binary, write_ascii])
def test_round_trip(tmp_path, writer):
    path = tmp_path / "case.raw"
    writer(path, columns())
    plot = raw.plot(path, "transient")
    assert plot.variables == ["time", "v(out)", "i(vsupply)"]
    assert np.allclose(plot["V(OUT)"], columns()["v(out)"])
    assert np.allclose(plot.time, columns()["time"])


@pytest.mark.parametrize("writer", [write_binary, write_ascii])
def test_truncated_file_fails(tmp_path, writer):
    path = tmp_path / "case.raw"
    writer(path, columns())
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError, match="points announced"):
        raw.read(path)


def test_file_cut_inside_its_header_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_binary(path, columns())
    path.write_bytes(path.read_bytes()[:120])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_binary(path, columns())
    path.write_bytes(path.read_bytes().replace(b"No. Points: 201", b"No. Points: two hundred"))
    with pytest.raises(raw.RawError, match="no. points"):
        raw.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_ascii(path, columns())
    text = path.read_text().split("\n")
    text[20] = "\t1.65e+00x"
    path.write_text("\n".join(text))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "case.raw"
    data = columns()
    data["v(out)"][50] = np.nan
    write_binary(path, data)
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Error: no such vector out\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    path = tmp_path / "case.raw"
    write_binary(path, columns())
    with pytest.raises(raw.RawError, match="no vector"):
        raw.plot(path)["v(lx)"]


def test_file_written_by_ngspice(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 pulse(0 1 10n 1n 1n 20n 50n)\nr1 a b 1k\nr2 b 0 3k\n.tran 0.1n 100n\n"
                    ".control\nrun\nwrite out.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    plot = raw.plot(tmp_path / "out.raw")
    assert np.allclose(plot["v(b)"], 0.75 * plot["v(a)"], atol=1e-9)
