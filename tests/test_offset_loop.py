import numpy as np
import pytest

from measure import offset_loop
from measure.wrdata import MeasureError

SUPPLY = 1.8
VCM = 0.9
PERIOD = 976.6e-9
CF = 28e-12
CINPUT_PF = 18.0
QKICK_PC = 1.8
HALF = QKICK_PC * 1e-12 / CF    # OUT moved by the known charge: half a packet
CYCLES = 22


def record(kick, drift, flip=None, extra_strobe=None):
    """A first-order loop at zero input, as the deck runs it.

    RST holds D at 0 through cycle 0, whose P2 takes a whole packet and the known charge (kick, in volts on
    OUT). Then D = 1 when OUT stood below VCM at the strobe, each packet moves OUT by 2 HALF, and every cycle
    adds `drift`. `flip` inverts the decision of one cycle.
    """
    time = np.arange(0, CYCLES * PERIOD, 1e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    clk = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    rst = np.where(time < 3e-9, SUPPLY, 0.0)
    p2 = np.where((phase > PERIOD / 2 + 5e-9) & (phase < PERIOD - 5e-9), SUPPLY, 0.0)
    stb = np.where((cycle > 0) & (phase > 2e-9) & (phase < 20e-9), SUPPLY, 0.0)
    if extra_strobe is not None:
        stb[(cycle == extra_strobe) & (phase > 300e-9) & (phase < 310e-9)] = SUPPLY

    levels, decisions = [VCM], []
    for index in range(CYCLES):
        decision = 0 if index == 0 else int(levels[-1] < VCM)
        if index == flip:
            decision = 1 - decision
        decisions.append(decision)
        step = (2 * decision - 1) * 2 * HALF + drift + (kick if index == 0 else 0.0)
        levels.append(levels[-1] + step)

    # OUT moves in the middle of each P2; D follows each strobe; CH toggles early in every P1
    moved = phase > PERIOD / 2 + 100e-9
    out = np.array(levels)[cycle + moved.astype(int)]
    d = np.array(decisions)[np.where(phase > 10e-9, cycle, np.maximum(cycle - 1, 0))] * SUPPLY
    d[cycle == 0] = 0.0
    ch = np.where((cycle + (phase > 80e-9)) % 2 == 1, SUPPLY, 0.0)
    return {"time": time, "v(out)": out, "v(d)": d, "v(stb)": stb, "v(ch)": ch, "v(p2)": p2,
            "v(rst)": rst, "v(clk)": clk}


def figures(up, down):
    return offset_loop.figures({"up": up, "down": down}, SUPPLY, SUPPLY, VCM, CINPUT_PF, QKICK_PC)


def test_known_drift_reads_as_offset():
    values = figures(record(HALF, 10e-6), record(-HALF, -30e-6))
    assert values["cf_pf"] == pytest.approx(28.0, rel=1e-3)
    assert values["drift_up_uv"] == pytest.approx(10, abs=0.01)
    assert values["offset_up_uv"] == pytest.approx(10 * 28 / 18, rel=1e-3)
    assert values["offset_down_uv"] == pytest.approx(-30 * 28 / 18, rel=1e-3)
    assert values["offset_uv"] == pytest.approx(-10 * 28 / 18, rel=1e-3)
    assert values["ones_up"] == values["zeros_up"] == 8
    assert values["start_up_mv"] > 0 > values["start_down_mv"]
    assert values["ones_ch1_up"] + values["ones_ch1_down"] == 8


def test_drift_sign_is_kept():
    values = figures(record(HALF, -20e-6), record(-HALF, -20e-6))
    assert values["offset_uv"] == pytest.approx(-20 * 28 / 18, rel=1e-3)


def test_unequal_ones_and_zeros_fail():
    with pytest.raises(MeasureError, match="ones"):
        figures(record(HALF, 0.0, flip=19), record(-HALF, 0.0))


def test_extra_strobe_fails():
    with pytest.raises(MeasureError, match="strobes"):
        figures(record(HALF, 0.0), record(-HALF, 0.0, extra_strobe=10))


def test_both_starts_on_one_side_fail():
    with pytest.raises(MeasureError):
        figures(record(HALF, 0.0), record(HALF, 0.0))


def test_missing_log_value_fails():
    with pytest.raises(MeasureError, match="qkick_pc"):
        offset_loop.logged("cinput_pf = 18.1\n")
    with pytest.raises(MeasureError, match="unparsed"):
        offset_loop.logged("cinput_pf = nonsense\nqkick_pc = 1.8\n")


def run_main(tmp_path, monkeypatch, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("DVDD", "1.8"), ("VCM", "0.9"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return offset_loop.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, {"run.log": "cinput_pf = 18\nqkick_pc = 1.8\n"}) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    garbled = "time v(out)\n0 0.9\n1e-9 x\n2e-9 0.9\n"
    files = {"run.log": "cinput_pf = 18\nqkick_pc = 1.8\n",
             "offset_loop_up.txt": garbled, "offset_loop_down.txt": garbled}
    assert run_main(tmp_path, monkeypatch, files) == 1
