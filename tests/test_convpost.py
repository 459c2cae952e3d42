# ------------------------------------------------------------------------------
# test_convpost.py  figures of the whole-converter run
# ------------------------------------------------------------------------------
import conv_table
import numpy as np
import pytest

from leons import convpost
from leons.decimate import sinc2, sinc2_taps

COUNT = 70


def figures(tmp_path, conversions, **settings):
    path = tmp_path / "conv.dat"
    path.write_text(conv_table.build(conversions, **settings))
    return convpost.figures(convpost.read_table(path))


def sine():
    return 12.3 * np.sin(2 * np.pi * np.arange(COUNT) / COUNT)


def test_clean_run(tmp_path):
    found, codes = figures(tmp_path, [{} for _ in range(COUNT)], vin_lsb=sine())
    assert codes == list(np.floor(sine() + 32.5).astype(int))
    expected = np.max(np.abs(sinc2(np.array(codes) - 32.0) - sinc2(sine())))
    assert found["err_lsb"] == pytest.approx(expected, rel=1e-6)
    assert 0.01 < found["err_lsb"] < 0.5
    assert found["conversions"] == COUNT
    assert found["t_busy_ns"] == pytest.approx(200, abs=0.2)
    assert found["t_settle_ns"] == pytest.approx(0.99 * 99.9 + 0.1, abs=0.2)
    assert found["t_conv_ns"] == pytest.approx(found["t_busy_ns"] + found["t_settle_ns"])
    assert found["share_b1"] == pytest.approx(0.75, abs=1e-3)
    assert found["share_b2"] == pytest.approx(0.75, abs=1e-3)
    assert found["dec_miss"] == 0
    assert found["trk_gap_ns"] == pytest.approx(3, abs=0.05)
    assert found["flags"] == 0


def test_power(tmp_path):
    found, _ = figures(tmp_path, [{} for _ in range(COUNT)])
    expected = conv_table.VDD * conv_table.I_VDD + 1.2 * conv_table.I_VREFP + 0.6 * abs(conv_table.I_VREFN)
    assert found["p_uw"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_one_wrong_code(tmp_path):
    vin = np.zeros(COUNT)
    vin[::3] = 0.25
    conversions = [{"code": 32} for _ in range(COUNT)]
    conversions[40]["code"] = 32 + 2
    found, _ = figures(tmp_path, conversions, vin_lsb=vin)
    expected = np.max(np.abs(sinc2(np.array([c["code"] for c in conversions]) - 32.0) - sinc2(vin)))
    assert found["err_lsb"] == pytest.approx(expected, rel=1e-6)
    assert found["err_lsb"] > 1.5 * sinc2_taps(32)[40]


@pytest.mark.parametrize("first, second", [(230e-9, 250e-9), (250e-9, 230e-9)])
def test_worst_busy_time_in_both_orders(tmp_path, first, second):
    conversions = [{} for _ in range(COUNT)]
    conversions[10]["busy"], conversions[50]["busy"] = first, second
    assert figures(tmp_path, conversions)[0]["t_busy_ns"] == pytest.approx(250, abs=0.2)


@pytest.mark.parametrize("first, second", [(120e-9, 150e-9), (150e-9, 120e-9)])
def test_worst_settling_in_both_orders(tmp_path, first, second):
    conversions = [{} for _ in range(COUNT)]
    conversions[10]["settle"], conversions[50]["settle"] = first, second
    assert figures(tmp_path, conversions)[0]["t_settle_ns"] == pytest.approx(0.99 * 149.9 + 0.1, abs=0.2)


@pytest.mark.parametrize("first, second", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_shortest_gap_in_both_orders(tmp_path, first, second):
    conversions = [{} for _ in range(COUNT)]
    conversions[10]["gap"], conversions[50]["gap"] = first, second
    assert figures(tmp_path, conversions)[0]["trk_gap_ns"] == pytest.approx(2, abs=0.05)


def test_dead_second_integrator(tmp_path):
    found, _ = figures(tmp_path, [{} for _ in range(COUNT)], b2=1.0)
    assert found["share_b2"] == pytest.approx(1.0, abs=1e-3)
    assert found["share_b1"] == pytest.approx(0.75, abs=1e-3)


def test_sharing_step_is_not_taken_for_b(tmp_path):
    found = figures(tmp_path, [{} for _ in range(COUNT)], vin_lsb=sine() + 0.3, step=0.3e-3)[0]
    assert found["share_b1"] == pytest.approx(0.75, abs=1e-3)
    assert found["share_b2"] == pytest.approx(0.75, abs=1e-3)


def test_wrong_decision(tmp_path):
    conversions = [{"residue": 0.02} for _ in range(COUNT)]
    conversions[7]["outp_wrong"] = True
    assert figures(tmp_path, conversions)[0]["dec_miss"] == 1


def test_warm_up_decisions_are_not_judged(tmp_path):
    found = figures(tmp_path, [{} for _ in range(COUNT)], warm=4)[0]
    assert found["dec_miss"] == 0
    assert found["v1_cm_mv"] == pytest.approx(0, abs=1e-3)
    assert found["v2_cm_mv"] == pytest.approx(0, abs=1e-3)


def test_warm_up_count(tmp_path):
    found = figures(tmp_path, [{} for _ in range(COUNT)], warm=10)[0]
    assert (found["warm_dec"], found["idle_dec"]) == (10, 0)
    assert figures(tmp_path, [{} for _ in range(COUNT)])[0]["warm_dec"] == 0


def test_decision_outside_a_conversion(tmp_path):
    conversions = [{} for _ in range(COUNT)]
    conversions[5]["idle"] = conversions[20]["idle"] = True
    found = figures(tmp_path, conversions, warm=10)[0]
    assert (found["warm_dec"], found["idle_dec"]) == (10, 2)
    assert found["dec_miss"] == 0


def test_flag_count(tmp_path):
    conversions = [{} for _ in range(COUNT)]
    conversions[3]["flag"] = conversions[9]["flag"] = True
    assert figures(tmp_path, conversions)[0]["flags"] == 2


def test_too_few_conversions(tmp_path):
    with pytest.raises(convpost.ConvError):
        figures(tmp_path, [{} for _ in range(40)])


def test_missing_column(tmp_path):
    path = tmp_path / "conv.dat"
    text = conv_table.build([{} for _ in range(COUNT)])
    path.write_text(text.replace("xadc.v2p", "xadc.v2x", 1))
    with pytest.raises(convpost.ConvError, match="xadc.v2p"):
        convpost.read_table(path)


def test_truncated_and_garbled(tmp_path):
    text = conv_table.build([{} for _ in range(COUNT)])
    lines = text.split("\n")
    path = tmp_path / "conv.dat"
    path.write_text("\n".join(lines[:-3] + [" ".join(lines[-3].split()[:5])]) + "\n")
    with pytest.raises(convpost.ConvError):
        convpost.read_table(path)
    path.write_text(text.replace("e-", "q-", 1))
    with pytest.raises(convpost.ConvError):
        convpost.read_table(path)


def test_main_fails_without_file(tmp_path, capsys):
    assert convpost.main([str(tmp_path / "absent.dat")]) != 0
    assert capsys.readouterr().out == ""


def test_raw_file_matches_text(tmp_path):
    conversions = [{} for _ in range(COUNT)]
    conversions[20]["code"] = 25
    text, raw = tmp_path / "conv.dat", tmp_path / "conv.raw"
    text.write_text(conv_table.build(conversions, vin_lsb=sine()))
    raw.write_bytes(conv_table.build(conversions, vin_lsb=sine(), raw=True))
    from_text = convpost.figures(convpost.read_table(text))[0]
    from_raw = convpost.figures(convpost.read_table(raw))[0]
    assert from_raw == pytest.approx(from_text, rel=1e-6, abs=1e-6)
    assert from_raw["err_lsb"] > 0.01


def test_truncated_raw(tmp_path):
    path = tmp_path / "conv.raw"
    path.write_bytes(conv_table.build([{} for _ in range(COUNT)], raw=True)[:-100])
    with pytest.raises(convpost.ConvError, match="truncated"):
        convpost.read_table(path)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_worst_window_in_both_orders(tmp_path, first, second):
    vin = np.zeros(100)
    vin[::4] = 0.05
    conversions = [{"code": 32} for _ in range(100)]
    conversions[31]["code"] = 32 + first
    conversions[63]["code"] = 32 + second
    found = figures(tmp_path, conversions, vin_lsb=vin)[0]
    windows = sinc2(np.array([c["code"] for c in conversions]) - 32.0) - sinc2(vin)
    assert found["err_lsb"] == pytest.approx(np.max(np.abs(windows)), rel=1e-6)
    assert found["err_lsb"] > 2.5 * sinc2_taps(32)[31]


def limit_run(tmp_path, conversions, vin_lsb):
    path = tmp_path / "conv.raw"
    path.write_bytes(conv_table.build(conversions, vin_lsb=vin_lsb, raw=True))
    return convpost.limit_figures(convpost.read_table(path))[0]


def test_limit_clean(tmp_path):
    vin = 0.3 * np.arange(12) - 1.5
    found = limit_run(tmp_path, [{} for _ in range(12)], vin)
    assert found["startup_conv"] == 0
    assert found["code_dev_lsb"] == pytest.approx(np.max(np.abs(np.floor(vin + 32.5) - 32 - vin)), abs=1e-6)
    assert found["flags"] == 0
    assert found["conversions"] == 12


@pytest.mark.parametrize("late, early", [(7, 2), (2, 7)])
def test_startup_counts_the_last_bad_conversion(tmp_path, late, early):
    vin = np.zeros(12)
    conversions = [{"code": 32} for _ in range(12)]
    conversions[late]["code"] = 32 + 4
    conversions[early]["flag"] = True
    found = limit_run(tmp_path, conversions, vin)
    assert found["startup_conv"] == max(late, early) + 1
    assert found["code_dev_lsb"] == pytest.approx(4, abs=1e-6)
    assert found["flags"] == 1


def test_limit_command(tmp_path, capsys):
    path = tmp_path / "conv.raw"
    path.write_bytes(conv_table.build([{} for _ in range(12)], raw=True))
    assert convpost.main(["--limit", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"startup_conv", "warm_dec", "idle_dec", "code_dev_lsb", "flags", "conversions"}
    assert (tmp_path / "codes.csv").read_text().startswith("code\n")


def test_state_swing(tmp_path):
    conversions = [{"residue": 0.004 * (-1) ** (index // 3)} for index in range(COUNT)]
    found, _ = figures(tmp_path, conversions)
    v1 = v2 = 0.0
    states = []
    for settings in conversions:
        v1 = 0.75 * v1 + 0.25 * settings["residue"]
        v2 = 0.75 * v2 + 0.25 * v1
        states.append((v1, v2))
    v1s, v2s = np.array(states).T
    assert found["v1pp_mv"] == pytest.approx(np.ptp(v1s) * 1e3, rel=1e-3)
    assert found["v2pp_mv"] == pytest.approx(np.ptp(v2s) * 1e3, rel=1e-3)


def test_common_mode_against_the_top_plates(tmp_path):
    conversions = [{"top_cm": -0.020, "v1_cm": 2.2e-3, "v2_cm": -1.9e-3} for _ in range(COUNT)]
    found = figures(tmp_path, conversions)[0]
    assert found["v1_cm_mv"] == pytest.approx(2.2, abs=1e-3)
    assert found["v2_cm_mv"] == pytest.approx(-1.9, abs=1e-3)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_worst_common_mode_in_both_orders(tmp_path, first, second):
    conversions = [{"v1_cm": 1e-3, "v2_cm": -1e-3} for _ in range(COUNT)]
    conversions[10]["v1_cm"], conversions[50]["v1_cm"] = first, second
    conversions[10]["v2_cm"], conversions[50]["v2_cm"] = -first, -second
    found = figures(tmp_path, conversions)[0]
    assert found["v1_cm_mv"] == pytest.approx(-5, abs=1e-3)
    assert found["v2_cm_mv"] == pytest.approx(5, abs=1e-3)


def test_common_mode_taken_at_the_decisions(tmp_path):
    conversions = [{"v1_cm": 0.5e-3, "v2_cm": 0.7e-3, "v1_cm_idle": 0.04, "v2_cm_idle": -0.04} for _ in range(COUNT)]
    found = figures(tmp_path, conversions)[0]
    assert found["v1_cm_mv"] == pytest.approx(0.5, abs=1e-3)
    assert found["v2_cm_mv"] == pytest.approx(0.7, abs=1e-3)


def test_common_mode_without_strobes(tmp_path):
    path = tmp_path / "conv.raw"
    path.write_bytes(conv_table.build([{} for _ in range(COUNT)], raw=True))
    table = convpost.read_table(path)
    table["clkc"] = np.zeros_like(table["clkc"])
    with pytest.raises(convpost.ConvError, match="CLKC"):
        convpost.figures(table)


def test_garbled_common_mode_input(tmp_path):
    lines = conv_table.build([{} for _ in range(COUNT)]).split("\n")
    column = lines[0].split().index("xadc.v1n")
    words = lines[40].split()
    words[column] = "nan"
    lines[40] = " ".join(words)
    path = tmp_path / "conv.dat"
    path.write_text("\n".join(lines))
    with pytest.raises(convpost.ConvError, match="not finite"):
        convpost.read_table(path)
    path.write_text(conv_table.build([{} for _ in range(COUNT)]).replace("xadc.topn", "xadc.top", 1))
    with pytest.raises(convpost.ConvError, match="xadc.topn"):
        convpost.read_table(path)
