"""Cycle-by-cycle charge-balance model of the SIGIL loop."""

import dataclasses
import math

import numba
import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A parameter set that is missing, garbled or out of range."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner of the loop. Capacitances in F, voltages in V, times in s, currents in A."""

    vdrv: float                    # VDRVH - VDRVL
    cref: float                    # selected reference array
    cf: float                      # integrating capacitor
    cin: float                     # input node in P2 (sensor, pad and every array unit)
    cbase: float = 0.0             # selected baseline array
    temp_c: float = 27.0
    gain: float = math.inf         # OTA DC gain, V/V
    unity_hz: float = math.inf     # P2 loop crossover
    slew_a: float = math.inf       # OTA slew current into the output load
    cload: float = 10.4e-12        # effective output load in P2
    t_settle: float = 480e-9       # P2 length that the charge has to settle
    offset_res: float = 0.0        # chopped integrator's residual offset at the OTA input
    offset_raw: float = 0.0        # OTA offset before chopping
    noise_white: float = 0.0       # OTA input-referred white noise, V^2/Hz
    noise_flicker: float = 0.0     # OTA input-referred 1/f noise at 1 Hz, V^2/Hz
    flicker_exponent: float = 1.0  # of 1/f^n
    chopper_rate: float = 1.0      # CH toggles a cycle
    clock_hz: float = 1.024e6

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"parameter {field.name} is not a number: {value!r}")
        for name in ("vdrv", "cref", "cf", "cin", "gain", "unity_hz", "slew_a", "cload", "t_settle", "clock_hz"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        for name in ("cbase", "noise_white", "noise_flicker", "chopper_rate"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative: {getattr(self, name)!r}")
        if self.temp_c < -273.15:
            raise ModelError(f"temperature below absolute zero: {self.temp_c!r}")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameter {', '.join(unknown)}")
        required = [field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"missing parameter {', '.join(missing)}")
        try:
            return cls(**{name: float(value) for name, value in values.items()})
        except (TypeError, ValueError) as error:
            raise ModelError(f"garbled parameter: {error}") from None


@dataclasses.dataclass(frozen=True)
class Effects:
    """Which non-idealities the loop carries. All off gives the ideal count."""

    gain: bool = True
    settling: bool = True
    offset: bool = True
    ktc: bool = True
    white: bool = True
    flicker: bool = True

    @classmethod
    def none(cls):
        return cls(**{field.name: False for field in dataclasses.fields(cls)})


# LOOP COEFFICIENTS
# Charge at SUM over one P1 and P2 with a finite gain A, SUM at -x / A and x = OUT - VCM:
#   x' = alpha x - g Q / Cf,  alpha = (1 + 1 / A) / (1 + (Cf + Cin) / (A Cf)),  g = 1 / (1 + (Cf + Cin) / (A Cf)).
# SUM's own small load in P1 is left out.
def leak(parameters, effects):
    """alpha and g of the integrator."""
    if not effects.gain or math.isinf(parameters.gain):
        return 1.0, 1.0
    a, cf, cin = parameters.gain, parameters.cf, parameters.cin
    g = 1.0 / (1.0 + (cf + cin) / (a * cf))
    return (1.0 + 1.0 / a) * g, g


def dead_zone(parameters):
    """Half-width in dC of the dead zone around dC = 0, where the loop locks into 1010..."""
    alpha, _ = leak(parameters, Effects())
    return parameters.cref * (1.0 - alpha) / (2.0 * (1.0 + alpha))


def tau(parameters):
    return 1.0 / (2.0 * math.pi * parameters.unity_hz)


def sampled_white_variance(parameters):
    """OTA white noise on SUM at the end of P2: the closed loop's noise bandwidth is pi/2 of its crossover."""
    return parameters.noise_white * math.pi / 2.0 * parameters.unity_hz


# ONE CONVERSION
# Per cycle k, with D_k from the previous strobe (0 in the first cycle, as the reset leaves it) and
# the chopper sign c_k (+1 first, as RST sets CH = 0, and turned over at the chopper's rate):
#   Q_k = (C1 - C2 - Cbase) VDRV - (2 D_k - 1) Cref VDRV        charge into SUM, lowers OUT
#   Q_k <- Q_k (1 - settling error left at the end of P2)
#   x_k = alpha x_(k-1) - g Q_k / Cf + (Cin / Cf) (Vres + c_k (Vraw + v1f_k) + vw_k) + (q1_k + q2_k) / Cf
#   D_(k+1) = 1 when x_k < 0 (OUT below VCM)
@numba.njit
def _loop(cycles, dq, qref, cf, cin, alpha, g, vres, vraw, vwhite, v1f, qktc, slew_v, tau_s, t_settle, settling,
          chop_rate):
    x = 0.0
    d = 0
    ones = 0
    chop = 1.0
    turns = 0.0
    decisions = np.zeros(cycles, dtype=np.int8)
    trace = np.zeros(cycles)
    for k in range(cycles):
        ones += d
        decisions[k] = d
        q = dq - (2 * d - 1) * qref
        if settling:
            step = abs(g * q / cf)
            linear = slew_v * tau_s
            t_slew = 0.0
            if step > linear:
                t_slew = (step - linear) / slew_v
            left = min(step, linear) * math.exp(-max(t_settle - t_slew, 0.0) / tau_s)
            if step > 0.0:
                q *= 1.0 - left / step
        x = alpha * x - g * q / cf + cin / cf * (vres + chop * (vraw + v1f[k]) + vwhite[k]) + qktc[k] / cf
        trace[k] = x
        d = 1 if x < 0.0 else 0
        if math.floor(turns + chop_rate) > math.floor(turns):
            chop = -chop
        turns += chop_rate
    return ones, x, decisions, trace


def flicker_sequence(cycles, parameters, rng):
    """1/f^n noise sampled once a cycle, shaped in frequency from white noise over 2 x cycles."""
    if parameters.noise_flicker == 0.0:
        return np.zeros(cycles)
    length = 2 * cycles
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length, 1.0 / parameters.clock_hz)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(parameters.noise_flicker / frequency[1:] ** parameters.flicker_exponent * parameters.clock_hz / 2.0)
    return np.fft.irfft(spectrum * shape, length)[:cycles]


def convert(parameters, dc, cycles=128, effects=Effects(), seed=1):
    """One conversion of C1 = C0 + dc, C2 = C0 - dc. Returns ones, final x (V), decisions, x per cycle."""
    if cycles < 1:
        raise ModelError(f"cycles must be positive: {cycles!r}")
    p = parameters
    alpha, g = leak(p, effects)
    rng = np.random.default_rng(seed)
    kelvin = p.temp_c + 273.15
    vwhite = np.zeros(cycles)
    if effects.white:
        vwhite = rng.standard_normal(cycles) * math.sqrt(sampled_white_variance(p))
    qktc = np.zeros(cycles)
    if effects.ktc:
        # One sampling of the input node in P1, one in P2
        qktc = rng.standard_normal((2, cycles)).sum(axis=0) * math.sqrt(BOLTZMANN * kelvin * p.cin)
    v1f = flicker_sequence(cycles, p, rng) if effects.flicker else np.zeros(cycles)
    vres, vraw = (p.offset_res, p.offset_raw) if effects.offset else (0.0, 0.0)
    # A slew rate that no packet reaches leaves the linear part alone
    settling = effects.settling and not math.isinf(p.unity_hz)
    slew_v = p.slew_a / p.cload if settling and not math.isinf(p.slew_a) else 1e30
    tau_s = tau(p) if settling else 1.0
    dq = (2.0 * dc - p.cbase) * p.vdrv
    return _loop(cycles, dq, p.cref * p.vdrv, p.cf, p.cin, alpha, g, vres, vraw, vwhite, v1f, qktc,
                 slew_v, tau_s, p.t_settle, settling, p.chopper_rate)


def ideal_count(dc, cycles=128, cref=2e-12, cbase=0.0):
    return cycles * (0.5 + (dc - cbase / 2.0) / cref)


def estimate(parameters, decisions, x_final, effects=Effects()):
    """C1 - C2 from the decisions and the integrator's final residue, so that quantization drops out.

    The leaky integrator forgets early cycles by alpha^(N - k), so each decision is weighted by it:
        (2 dC - Cbase) VDRV W = Cref VDRV sum w_k (2 D_k - 1) - Cf x_N / g,  w_k = alpha^(N - k), W = sum w_k
    With an ideal integrator this is the count plus the residue.
    """
    p = parameters
    alpha, g = leak(p, effects)
    cycles = len(decisions)
    weights = alpha ** np.arange(cycles - 1, -1, -1, dtype=float)
    signs = 2.0 * np.asarray(decisions, dtype=float) - 1.0
    return p.cbase + (p.cref * p.vdrv * np.dot(weights, signs) - p.cf * x_final / g) / (p.vdrv * weights.sum())


def count_estimate(parameters, ones, x_final, cycles):
    """C1 - C2 from the count and the residue alone, as if the integrator were ideal."""
    p = parameters
    return p.cbase + p.cref * (2.0 * ones / cycles - 1.0) - p.cf * x_final / (p.vdrv * cycles)


def noise(parameters, dc=0.5e-12, cycles=4096, seeds=range(1, 65), effects=Effects()):
    """rms of C1 - C2 over fixed seeds, in F: weighted by the leak, and from the count and residue alone."""
    weighted, plain = [], []
    for seed in seeds:
        ones, x_final, decisions, _ = convert(parameters, dc, cycles, effects, seed)
        weighted.append(estimate(parameters, decisions, x_final, effects))
        plain.append(count_estimate(parameters, ones, x_final, cycles))
    return float(np.std(weighted, ddof=1)), float(np.std(plain, ddof=1))
