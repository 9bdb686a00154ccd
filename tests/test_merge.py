import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "merge.py"

spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

EXTRACTED = (CASES / "merge_extracted.spice").read_text()


def test_known_answer():
    # merge_merged.spice was summed by hand from merge_extracted.spice
    text, read, kept = merge.merge(EXTRACTED)
    assert text == (CASES / "merge_merged.spice").read_text()
    assert (read, kept) == (8, 5)


def test_turned_finger_gives_its_drain_to_the_source():
    text = """.subckt cell A B G S
X0 A G B S sg13_hv_nmos w=1u l=1u as=1p ad=2p ps=3u pd=4u
X1 B G A S sg13_hv_nmos w=1u l=1u as=10p ad=20p ps=30u pd=40u
.ends cell
"""
    merged, _, kept = merge.merge(text)
    assert kept == 1
    assert "X0 A G B S sg13_hv_nmos w=2u l=1u ng=2 as=21p ad=12p ps=43u pd=34u" in merged


def test_copies_count_as_fingers():
    text = """.subckt cell D G S
X0 D G S S sg13_hv_pmos w=2u l=0.4u ng=2 m=3 as=1p ad=1p ps=1u pd=1u
X1 S G D S sg13_hv_pmos w=1u l=0.4u as=1p ad=1p ps=1u pd=1u
.ends cell
"""
    merged, _, _ = merge.merge(text)
    assert "X0 D G S S sg13_hv_pmos w=7u l=0.4u ng=7 as=4p ad=4p ps=4u pd=4u" in merged


@pytest.mark.parametrize("line", [
    "X10 OUT IN VSS sg13_hv_nmos w=10u l=0.45u",
    "X10 OUT IN VSS VSS sg13_hv_nmos w=ten l=0.45u",
    "X10 OUT IN VSS VSS sg13_hv_nmos w=10u",
    "X10 OUT IN VSS VSS sg13_hv_nmos w=10u l=0.45u VSS",
    "X10 OUT IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1.5",
    "X10 OUT IN VSS VSS sg13_hv_nmos w=10u w=10u l=0.45u",
    "Cw9 OUT VSS",
    "Cw9 OUT VSS 1.2.3f",
    "Q1 OUT IN VSS npn13G2",
    ".include other.spice",
])
def test_garbled_line_fails(line):
    text = EXTRACTED.replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(merge.NetlistError, match="line 17"):
        merge.merge(text)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(".ends pair\n", ""),
    EXTRACTED + ".subckt other A\n.ends other\n",
    EXTRACTED.replace(".subckt pair IN OUT VDD VSS\n", ""),
    "",
])
def test_broken_subcircuit_fails(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(text)


def test_script_names_itself_and_refuses_garbled_input(tmp_path):
    written = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, SCRIPT, CASES / "merge_extracted.spice", written],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert written.read_text().splitlines()[0].startswith("* Written by layout/merge.py from ")

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.replace("X4 OUT IN VSS VSS", "X4 OUT IN VSS"))
    refused = tmp_path / "refused.spice"
    run = subprocess.run([sys.executable, SCRIPT, garbled, refused], capture_output=True, text=True)
    assert run.returncode == 1
    assert "line 7" in run.stderr
    assert not refused.exists()
