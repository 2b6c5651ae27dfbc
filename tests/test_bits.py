import pytest

from measure import bits
from measure.wrdata import MeasureError

SUPPLY = 1.8


def log(ref_scale=None, base_scale=None, input_pf=(18.0, 18.2)):
    """run.log text for ideal bits, with optional per-bit scale factors."""
    ref_scale = ref_scale or {}
    base_scale = base_scale or {}
    lines = ["ngspice noise line", "out_before = 0.9"]
    for bit in range(8):
        ref = -SUPPLY * 20e-15 * 2**bit / bits.CF * ref_scale.get(bit, 1.0)
        base = SUPPLY * 10e-15 * 2**bit / bits.CF * base_scale.get(bit, 1.0)
        lines.append(f"ref_step_mv_{bit} = {ref * 1e3:.9g}")
        lines.append(f"base_step_mv_{bit} = {base * 1e3:.9g}")
    for code, capacitance in zip(bits.INPUT_CODES, input_pf):
        lines.append(f"input_gain_base{code} = {capacitance * 1e-12 / bits.CF:.9g}")
    return "\n".join(lines) + "\n"


def test_ideal_bits_have_no_error():
    values = bits.figures(log(), SUPPLY)
    assert values["ref_worst_pct"] == pytest.approx(0, abs=1e-6)
    assert values["base_worst_pct"] == pytest.approx(0, abs=1e-6)


def test_reversed_baseline_polarity_is_minus_200_pct():
    values = bits.figures(log(base_scale={b: -1.0 for b in range(8)}), SUPPLY)
    assert values["base_worst_pct"] == pytest.approx(-200)
    assert values["ref_worst_pct"] == pytest.approx(0, abs=1e-6)


def test_dead_reference_group():
    assert bits.figures(log(ref_scale={7: 0.0}), SUPPLY)["ref_worst_pct"] == pytest.approx(-100)


def test_doubled_group():
    assert bits.figures(log(ref_scale={3: 2.0}), SUPPLY)["ref_worst_pct"] == pytest.approx(100)


def test_worst_in_both_orders():
    assert bits.figures(log(base_scale={1: 1.03, 6: 0.9}), SUPPLY)["base_worst_pct"] == pytest.approx(-10)
    assert bits.figures(log(base_scale={1: 0.9, 6: 1.03}), SUPPLY)["base_worst_pct"] == pytest.approx(-10)
    assert bits.figures(log(base_scale={1: 1.1, 6: 0.97}), SUPPLY)["base_worst_pct"] == pytest.approx(10)


def test_missing_bit_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("ref_step_mv_5"))
    with pytest.raises(MeasureError):
        bits.figures(text, SUPPLY)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        bits.figures(log().replace("ref_step_mv_2 = ", "ref_step_mv_2 = x"), SUPPLY)


def test_input_capacitance_in_both_orders():
    values = bits.figures(log(input_pf=(15.0, 12.5)), SUPPLY)
    assert values["input_pf_base0"] == pytest.approx(15.0)
    assert values["input_pf_base255"] == pytest.approx(12.5)
    values = bits.figures(log(input_pf=(12.5, 15.0)), SUPPLY)
    assert values["input_pf_base0"] == pytest.approx(12.5)
    assert values["input_pf_base255"] == pytest.approx(15.0)


def test_input_gain_of_wrong_sign_fails():
    with pytest.raises(MeasureError):
        bits.figures(log(input_pf=(-15.0, 15.0)), SUPPLY)


def test_missing_input_gain_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("input_gain_base255"))
    with pytest.raises(MeasureError):
        bits.figures(text, SUPPLY)


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bits.main() == 1
