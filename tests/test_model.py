import dataclasses
import math

import numpy as np
import pytest

from model import blocks
from model.sigil_model import Effects, ModelError, Parameters, convert, dead_zone, estimate, ideal_count, leak

NOMINAL = Parameters(vdrv=1.8, cref=2e-12, cf=28e-12, cin=18e-12)
GAIN_ONLY = dataclasses.replace(Effects.none(), gain=True)
OFFSET_ONLY = dataclasses.replace(Effects.none(), offset=True)


# FIRST CYCLES BY HAND
def test_first_two_cycles_at_plus_half_picofarad():
    # Cycle 1, D = 0 from reset: (1 pF + 2 pF) x 1.8 V lowers OUT by 5.4 pC / 28 pF.
    # Cycle 2, D = 1: (1 pF - 2 pF) x 1.8 V raises it by 1.8 pC / 28 pF.
    _, _, decisions, trace = convert(NOMINAL, 0.5e-12, 3, Effects.none())
    assert trace[0] == pytest.approx(-5.4e-12 / 28e-12)
    assert trace[1] == pytest.approx(-5.4e-12 / 28e-12 + 1.8e-12 / 28e-12)
    assert list(decisions) == [0, 1, 1]


# DEAD ZONE
def locked(parameters, dc, cycles=6000, tail=1000):
    """True when the last decisions alternate 1010..., the tone at dC = 0."""
    decisions = convert(parameters, dc, cycles, GAIN_ONLY)[2][-tail:]
    return bool(np.all(decisions[1:] != decisions[:-1]))


def test_dead_zone_width_follows_the_gain():
    low_gain = dataclasses.replace(NOMINAL, gain=50.0)
    half_width = dead_zone(low_gain)
    alpha, _ = leak(low_gain, GAIN_ONLY)
    assert half_width == pytest.approx(2e-12 * (1 - alpha) / (2 * (1 + alpha)))
    assert half_width > 1e-15
    for dc in (0.0, 0.5 * half_width, -0.9 * half_width):
        assert locked(low_gain, dc), dc
    for dc in (1.1 * half_width, -1.1 * half_width, 3 * half_width):
        assert not locked(low_gain, dc), dc


def test_dead_zone_shrinks_with_gain():
    assert dead_zone(dataclasses.replace(NOMINAL, gain=1e4)) < dead_zone(dataclasses.replace(NOMINAL, gain=1e2)) / 50


# IDEAL COUNT
@pytest.mark.parametrize("cbase", [0.0, 1.0e-12, 2.55e-12])
def test_noise_free_model_gives_the_ideal_count(cbase):
    parameters = dataclasses.replace(NOMINAL, cbase=cbase)
    for net in np.linspace(-0.8e-12, 0.8e-12, 33):
        dc = net + cbase / 2
        for cycles in (128, 4096):
            ones = convert(parameters, dc, cycles, Effects.none())[0]
            assert abs(ones - ideal_count(dc, cycles, 2e-12, cbase)) <= 1.0, (dc, cbase, cycles)


def test_estimate_removes_quantization_without_noise():
    for dc in (-0.7e-12, 0.013e-12, 0.5e-12):
        ones, x_final, decisions, _ = convert(NOMINAL, dc, 4096, Effects.none())
        assert estimate(NOMINAL, decisions, x_final, Effects.none()) == pytest.approx(2 * dc, abs=1e-21)


# OFFSET
def test_offset_moves_the_count_as_predicted():
    volts = 2e-3
    shifted = dataclasses.replace(NOMINAL, offset_res=volts)
    cycles = 4096
    # An offset V at SUM leaves Cin V in the integrator each cycle, as a C1 - C2 of -Cin V / VDRV.
    predicted = -cycles * 18e-12 * volts / (2 * 1.8 * 2e-12)
    base = convert(NOMINAL, 0.2e-12, cycles, OFFSET_ONLY)
    moved = convert(shifted, 0.2e-12, cycles, OFFSET_ONLY)
    assert abs((moved[0] - base[0]) - predicted) <= 1.0
    change = estimate(shifted, moved[2], moved[1], OFFSET_ONLY) - estimate(NOMINAL, base[2], base[1], OFFSET_ONLY)
    assert change == pytest.approx(-18e-12 * volts / 1.8, rel=1e-6)


def test_chopped_offset_cancels_over_even_cycles():
    raw = dataclasses.replace(NOMINAL, offset_raw=5e-3)
    ones, x_final, decisions, _ = convert(raw, 0.3e-12, 4096, OFFSET_ONLY)
    assert estimate(raw, decisions, x_final, OFFSET_ONLY) == pytest.approx(0.6e-12, abs=1e-19)


# PARAMETERS
def test_missing_parameter_fails():
    with pytest.raises(ModelError, match="missing parameter cf"):
        Parameters.from_dict({"vdrv": 1.8, "cref": 2e-12, "cin": 18e-12})


@pytest.mark.parametrize("name, value", [("gain", "abc"), ("cf", "nan"), ("cf", -1.0), ("unity_hz", 0.0)])
def test_garbled_parameter_fails(name, value):
    values = {"vdrv": 1.8, "cref": 2e-12, "cf": 28e-12, "cin": 18e-12, name: value}
    with pytest.raises(ModelError):
        Parameters.from_dict(values)


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="unknown parameter"):
        Parameters.from_dict({"vdrv": 1.8, "cref": 2e-12, "cf": 28e-12, "cin": 18e-12, "gian": 1e4})


def test_block_log_without_a_figure_fails():
    with pytest.raises(ModelError, match="gain_db"):
        blocks.figures("pm_deg = 72.1\ngain_db = garbled\n", ["pm_deg", "gain_db"])


def test_noise_fit_reads_white_and_flicker():
    frequency = np.logspace(1, 7, 61)
    density = 2e-16 + 3e-12 / frequency ** 0.8
    white, flicker, exponent = blocks.flicker_fit(frequency, density)
    assert white == pytest.approx(2e-16, rel=0.02)
    assert flicker == pytest.approx(3e-12, rel=0.05)
    assert exponent == pytest.approx(0.8, abs=0.01)


def test_noise_fit_needs_points():
    with pytest.raises(ModelError):
        blocks.flicker_fit(np.array([1e3, 1e4]), np.array([1e-15, 1e-16]))


def test_slew_fit_returns_the_settling_it_was_given():
    tau = 35e-9
    rate = blocks.slew_fit(380e-9, 0.23, tau)
    linear = rate * tau
    time = (0.23 - linear) / rate + tau * math.log(linear / (1e-3 * 0.23))
    assert time == pytest.approx(380e-9, rel=1e-6)
    assert math.isinf(blocks.slew_fit(200e-9, 0.23, tau))


def test_input_units_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""\
.subckt sigil_cref1 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012
.ends sigil_cref1
.subckt sigil_cref2 TOP BOT
X0 TOP BOT sigil_cref1
X1 TOP BOT sigil_cref1
.ends sigil_cref2
.subckt sigil_cbase1 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
.ends sigil_cbase1
.subckt sigil_swnet A B
XR0 A B sigil_cref1
XR1 A
+ B sigil_cref2
XB0 A B sigil_cbase1
.ends sigil_swnet
""")
    assert blocks.input_units(netlist) == (3, 1)


def test_linear_settling_alone_leaves_its_error():
    slow = dataclasses.replace(NOMINAL, unity_hz=1.5e6, slew_a=math.inf)
    settling_only = dataclasses.replace(Effects.none(), settling=True)
    _, _, _, trace = convert(slow, 0.5e-12, 1, settling_only)
    # 480 ns against tau = 106 ns leaves exp(-4.5) of the step, 1.1 %
    left = math.exp(-2 * math.pi * 1.5e6 * slow.t_settle)
    assert trace[0] == pytest.approx(-5.4e-12 / 28e-12 * (1 - left), rel=1e-9)
