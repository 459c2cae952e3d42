# ------------------------------------------------------------------------------
# test_merge_parallel.py  parallel units of the extracted core
# ------------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*body):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell A B G VDD VSS", *body, ".ends cell", ""])


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_units_with_swapped_ends_merge_and_keep_diffusion():
    text, before, after = merge_parallel.merge(netlist(
        f"X1 A G B VDD {PFET} ad=1 pd=4 as=3 ps=8 w=6 l=0.35",
        f"X2 B G A VDD {PFET} ad=5 pd=12 as=2 ps=6 w=6 l=0.35",
        "Cw0 A VSS 1.5e-15",
    ))
    assert (before, after) == (2, 1)
    merged = values(instances(text)["X1"])
    assert merged["mult"] == merged["m"] == "2"
    # drain A carries 1 (X1 drain) and 2 (X2 source): a mean of 1.5
    assert float(merged["ad"]) == pytest.approx(1.5)
    assert float(merged["as"]) == pytest.approx(4.0)
    assert float(merged["pd"]) == pytest.approx(5.0)
    assert float(merged["ps"]) == pytest.approx(10.0)
    assert "Cw0 A VSS 1.5e-15" in text


def test_different_gate_size_or_bulk_stay_apart():
    text, before, after = merge_parallel.merge(netlist(
        f"X1 A G B VDD {PFET} ad=1 pd=4 as=1 ps=4 w=6 l=0.35",
        f"X2 A B B VDD {PFET} ad=1 pd=4 as=1 ps=4 w=6 l=0.35",
        f"X3 A G B VDD {PFET} ad=1 pd=4 as=1 ps=4 w=3 l=0.35",
        f"X4 A G B A {PFET} ad=1 pd=4 as=1 ps=4 w=6 l=0.35",
        f"X5 A G B VDD {PFET} ad=1 pd=4 as=1 ps=4 w=6 l=0.35 nf=2",
    ))
    assert (before, after) == (5, 5)
    assert all("mult" not in values(words) for words in instances(text).values())


def test_capacitor_units_merge_by_plates():
    text, before, after = merge_parallel.merge(netlist(
        f"X1 A VSS {MIM} l=2.5 w=2.5",
        f"X2 A VSS {MIM} l=2.5 w=2.5",
        f"X3 A VSS {MIM} l=2.5 w=2.5",
        f"X4 VSS A {MIM} l=2.5 w=2.5",
    ))
    assert (before, after) == (4, 2)
    assert values(instances(text)["X1"])["m"] == "3"
    assert "m" not in values(instances(text)["X4"])


def test_merged_instances_sit_inside_the_subcircuit():
    text, _, _ = merge_parallel.merge(netlist(f"X1 A VSS {MIM} l=2.5 w=2.5"))
    lines = text.splitlines()
    assert lines.index(".subckt cell A B G VDD VSS") < lines.index(f"X1 A VSS {MIM} l=2.5 w=2.5") < lines.index(".ends cell")


@pytest.mark.parametrize("body", [
    f"X1 A G B VDD {PFET} ad=1 pd=4 as=1 ps=4 w=6 l=0.35 m=2",
    f"X1 A G B VDD {PFET} ad=1 pd=4 as=1 ps=4 l=0.35",
    f"X1 A G B VDD {PFET} ad=1 pd4 as=1 ps=4 w=6 l=0.35",
    f"X1 A {PFET} w=6 l=0.35",
])
def test_garbled_devices_fail(body):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(netlist(body))


def test_no_subcircuit_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(f"X1 A VSS {MIM} l=2.5 w=2.5\n")


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                          "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "merge_parallel" in run.stderr
    assert not (tmp_path / "out.spice").exists()
