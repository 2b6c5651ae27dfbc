import pytest

from measure import bits
from measure.wrdata import MeasureError

SUPPLY = 1.8


def log(ref_scale=None, base_scale=None, first=0):
    """run.log text of the run that measures the pair from `first`, with optional per-bit scale factors."""
    ref_scale = ref_scale or {}
    base_scale = base_scale or {}
    lines = ["ngspice noise line", "out_before = 0.9", f"bits_first = {first}"]
    for bit in range(first, first + 2):
        ref = -SUPPLY * 20e-15 * 2**bit / bits.CF * ref_scale.get(bit, 1.0)
        base = SUPPLY * 10e-15 * 2**bit / bits.CF * base_scale.get(bit, 1.0)
        lines.append(f"ref_step_mv_{bit} = {ref * 1e3:.9g}")
        lines.append(f"base_step_mv_{bit} = {base * 1e3:.9g}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first", [0, 2, 4, 6])
def test_ideal_bits_have_no_error(first):
    values = bits.figures(log(first=first), SUPPLY)
    assert values["ref_worst_pct"] == pytest.approx(0, abs=1e-6)
    assert values["base_worst_pct"] == pytest.approx(0, abs=1e-6)


def test_reversed_baseline_polarity_is_minus_200_pct():
    values = bits.figures(log(base_scale={b: -1.0 for b in range(8)}, first=4), SUPPLY)
    assert values["base_worst_pct"] == pytest.approx(-200)
    assert values["ref_worst_pct"] == pytest.approx(0, abs=1e-6)


def test_dead_reference_group():
    assert bits.figures(log(ref_scale={7: 0.0}, first=6), SUPPLY)["ref_worst_pct"] == pytest.approx(-100)


def test_doubled_group():
    assert bits.figures(log(ref_scale={3: 2.0}, first=2), SUPPLY)["ref_worst_pct"] == pytest.approx(100)


def test_worst_in_both_orders():
    assert bits.figures(log(base_scale={6: 1.03, 7: 0.9}, first=6), SUPPLY)["base_worst_pct"] == pytest.approx(-10)
    assert bits.figures(log(base_scale={6: 0.9, 7: 1.03}, first=6), SUPPLY)["base_worst_pct"] == pytest.approx(-10)
    assert bits.figures(log(base_scale={6: 1.1, 7: 0.97}, first=6), SUPPLY)["base_worst_pct"] == pytest.approx(10)


def test_missing_bit_fails():
    text = "\n".join(line for line in log(first=4).splitlines() if not line.startswith("ref_step_mv_5"))
    with pytest.raises(MeasureError):
        bits.figures(text, SUPPLY)


def test_bit_outside_the_pair_fails():
    text = log(first=0) + "ref_step_mv_5 = -41.1\n"
    with pytest.raises(MeasureError):
        bits.figures(text, SUPPLY)


@pytest.mark.parametrize("line", ["", "bits_first = 3\n", "bits_first = x\n", "bits_first = 8\n"])
def test_missing_or_wrong_first_bit_fails(line):
    text = log(first=2).replace("bits_first = 2\n", line)
    with pytest.raises(MeasureError):
        bits.figures(text, SUPPLY)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        bits.figures(log(first=2).replace("ref_step_mv_2 = ", "ref_step_mv_2 = x"), SUPPLY)


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bits.main() == 1
