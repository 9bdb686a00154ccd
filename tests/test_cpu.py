import pytest

from tuprise import cpu


def test_minutes_of_two_runs(tmp_path):
    (tmp_path / "cpu_one.txt").write_text("Command exited with non-zero status 1\n90.0 30.0\n")
    (tmp_path / "cpu_two.txt").write_text("600 0\n")
    found = dict(cpu.minutes([tmp_path / "cpu_one.txt", tmp_path / "cpu_two.txt"]))
    assert found == {"one": pytest.approx(2.0), "two": pytest.approx(10.0)}


@pytest.mark.parametrize("text", ["", "90.0\n", "ninety 30\n"])
def test_unread_timing_fails(tmp_path, text):
    (tmp_path / "cpu_one.txt").write_text(text)
    with pytest.raises(ValueError):
        list(cpu.minutes([tmp_path / "cpu_one.txt"]))


def test_missing_timing_fails(tmp_path):
    with pytest.raises(ValueError):
        list(cpu.minutes([tmp_path / "cpu_none.txt"]))
