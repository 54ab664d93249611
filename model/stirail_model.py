# ==============================================================================
# stirail_model.py    Behavioural model of the Stirail channel
# ==============================================================================

import math

import numpy as np


END_TOLERANCE = 1e-3

# refits of p2 and A0 p1, which converge in two because p1 lies far below
PHASE_REFITS  = 4

# settling band of the enable rows, a share of OUT's final value
SETTLE_BAND   = 0.01


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def ideal_gain(beta):
    """R2/R1 from the feedback factor beta = R1/(R1 + R2)."""
    return 1 / beta - 1


def amp_common_mode(vcm, vref, beta_plus):
    """Op-amp input common mode at vsense 0: xp = vcm (1 - beta+) + vref beta+."""
    return vcm * (1 - beta_plus) + vref * beta_plus


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def input_gm(vcm_amp, sweep_vcm, sweep_gm):
    """Effective input gm at vcm_amp, interpolated in the core's simulated sweep."""
    sweep_vcm = np.asarray(sweep_vcm, dtype=float)
    sweep_gm = np.asarray(sweep_gm, dtype=float)
    if len(sweep_vcm) < 2 or len(sweep_vcm) != len(sweep_gm):
        raise ModelError("the gm sweep needs two or more points of common mode and gm")
    if np.any(np.diff(sweep_vcm) <= 0):
        raise ModelError("the gm sweep's common modes must rise")
    if np.any(sweep_gm <= 0) or not np.all(np.isfinite(sweep_gm)):
        raise ModelError("the gm sweep holds a gm that is not positive")
    # the sweep's ends are printed to six digits, so 1 mV beyond them is kept
    if not sweep_vcm[0] - END_TOLERANCE <= vcm_amp <= sweep_vcm[-1] + END_TOLERANCE:
        raise ModelError(f"common mode {vcm_amp:.4f} V lies outside the gm sweep")
    return float(np.interp(vcm_amp, sweep_vcm, sweep_gm))


# ------------------------------------------------------------------------------
# Two-stage amplifier
# ------------------------------------------------------------------------------

def gain_bandwidth(frequency, magnitude, a0, p2):
    """A0 p1 (rad/s) of A(s) = A0/((1 + s/p1)(1 + s/p2)) with |A| = magnitude at frequency.

    Read |A| at the loop's crossover, where |A| = 1/beta, because the core's
    own poles bend the response well before the 0 dB crossing.
    """
    omega = 2 * math.pi * frequency
    square = (a0 / magnitude) ** 2 / (1 + (omega / p2) ** 2) - 1
    if square <= 0:
        raise ModelError("the open-loop gain at that frequency is no lower than A0")
    p1 = omega / math.sqrt(square)
    return a0 * p1


def excess_pole(frequency, lag_degrees, p1):
    """p2 (rad/s) that gives the simulated phase lag of A at frequency.

    lag = atan(omega/p1) + atan(omega/p2), so p2 = omega/tan(lag - atan(omega/p1)).
    The core's doublets and the output stage together lag the loop by more
    than the output pole alone, and that lag sets the closed loop's peak.
    """
    omega = 2 * math.pi * frequency
    excess = math.radians(lag_degrees) - math.atan(omega / p1)
    if not 0 < excess < math.pi / 2:
        raise ModelError(f"a phase lag of {lag_degrees:.3f} deg leaves no second pole beyond p1")
    return omega / math.tan(excess)


def miller_capacitance(gm, gbw):
    """Cc as the core sees it, gm over the simulated gain-bandwidth."""
    return gm / gbw


def output_pole(gm2, c_out):
    """Output pole (rad/s), output stage gm into the load, network and Cc."""
    return gm2 / c_out


def dc_gain(gm, r_o1, gm2, r_out):
    """A0 of core and output stage, gm r_o1 times gm2 r_out."""
    return gm * r_o1 * gm2 * r_out


def first_stage_resistance(a0, gm, gm2, r_out):
    """r_o1 that gives the simulated A0."""
    return a0 / (gm * gm2 * r_out)


def loop_gain(s, beta, a0, p1, p2):
    """T(s) = beta A0/((1 + s/p1)(1 + s/p2))."""
    return beta * a0 / ((1 + s / p1) * (1 + s / p2))


def closed_loop_gain(s, beta, a0, p1, p2):
    """(R2/R1) T/(1 + T)."""
    loop = loop_gain(s, beta, a0, p1, p2)
    return ideal_gain(beta) * loop / (1 + loop)


def bandwidth_hz(beta, a0, p1, p2, low=1.0, high=1e10):
    """-3 dB frequency of the closed loop, by bisection on a log scale."""
    level = abs(closed_loop_gain(0, beta, a0, p1, p2)) / math.sqrt(2)

    def above(frequency):
        return abs(closed_loop_gain(2j * math.pi * frequency, beta, a0, p1, p2)) > level

    if not above(low) or above(high):
        raise ModelError("the closed loop has no -3 dB point in the search range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if above(middle):
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def gain_error(beta, a0):
    """Relative gain error from finite A0, -1/(1 + beta A0)."""
    return -1 / (1 + beta * a0)


# ------------------------------------------------------------------------------
# Channel at one common mode
# ------------------------------------------------------------------------------

class Channel:
    """Loop parameters from the block simulations of one corner."""

    def __init__(self, sweep_vcm, sweep_gm, gm_mid, crossover_hz, crossover_gain, a0_mid, gm2,
                 r_out, c_out, beta, beta_plus, vref, crossover_lag=None):
        self.sweep_vcm = sweep_vcm
        self.sweep_gm = sweep_gm
        self.gm_mid = gm_mid
        self.gm2 = gm2
        self.r_out = r_out
        self.beta = beta
        self.beta_plus = beta_plus
        self.vref = vref
        for name, value in (("gm_mid", gm_mid), ("crossover_hz", crossover_hz),
                            ("crossover_gain", crossover_gain), ("a0_mid", a0_mid),
                            ("gm2", gm2), ("r_out", r_out), ("c_out", c_out)):
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"{name} = {value:g} must be positive")
        if not 0 < beta < 1 or not 0 < beta_plus < 1:
            raise ModelError("feedback factors must lie between 0 and 1")

        self.p2_output = output_pole(gm2, c_out)
        self.p2 = self.p2_output
        self.gbw_mid = gain_bandwidth(crossover_hz, crossover_gain, a0_mid, self.p2)

        # p2 from the open loop's phase at the crossover, where it is known
        if crossover_lag is not None:
            for _ in range(PHASE_REFITS):
                self.p2 = excess_pole(crossover_hz, crossover_lag, self.gbw_mid / a0_mid)
                self.gbw_mid = gain_bandwidth(crossover_hz, crossover_gain, a0_mid, self.p2)
        self.cc = miller_capacitance(gm_mid, self.gbw_mid)
        self.r_o1 = first_stage_resistance(a0_mid, gm_mid, gm2, r_out)

    @classmethod
    def from_parameters(cls, p):
        """The channel from the block results that the model bench records."""
        return cls(p["sweep_vcm"], p["sweep_gm"], p["gm_mid"], p["crossover_hz"], p["crossover_gain"],
                   p["a0_mid"], p["gm2"], p["r_out"], p["c_out"], p["beta"], p["beta_plus"], p["vref"],
                   p["crossover_lag"])

    def scaled(self, **changes):
        """A copy with some parameters multiplied, for sensitivity studies."""
        other = object.__new__(Channel)
        other.__dict__.update(self.__dict__)
        for name, factor in changes.items():
            setattr(other, name, getattr(self, name) * factor)
        return other

    def gm(self, vcm):
        return input_gm(amp_common_mode(vcm, self.vref, self.beta_plus), self.sweep_vcm, self.sweep_gm)

    def poles(self, vcm):
        """A0, p1 and p2 at shunt common mode vcm."""
        gm = self.gm(vcm)
        a0 = dc_gain(gm, self.r_o1, self.gm2, self.r_out)
        p1 = gm / (self.cc * a0)
        return a0, p1, self.p2

    def bandwidth_hz(self, vcm):
        return bandwidth_hz(self.beta, *self.poles(vcm))

    def gain_error(self, vcm):
        a0, _, _ = self.poles(vcm)
        return gain_error(self.beta, a0)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def input_offset(vos_amp, ratio_mismatch, vcm, vref, gain=20.0):
    """Offset referred to the shunt drop, vos_amp 21/20 + delta (vcm - vref)/21.

    The op-amp's offset reaches OUT with the noise gain of 21 and is referred
    back through the signal gain of 20.
    """
    return vos_amp * (1 + gain) / gain + ratio_mismatch * (vcm - vref) / (1 + gain)


def ratio_mismatch_sigma(unit_sigma, units_feedback, units_input=1):
    """Sigma of delta = (R2/R1)/(R4/R3) - 1 for strings of equal units."""
    one_ratio = unit_sigma * math.sqrt(1 / units_feedback + 1 / units_input)
    return math.sqrt(2) * one_ratio


def pelgrom_sigma(coefficient, width, length):
    """One-sigma of one device's parameter, A/sqrt(W L), as the kit draws it."""
    return coefficient / math.sqrt(width * length)


def degenerated_gm(gm, resistance):
    """Drain current per volt of threshold error with R at the source, gm/(1 + gm R)."""
    return gm / (1 + gm * resistance)


# ------------------------------------------------------------------------------
# Common-mode rejection of the network
# ------------------------------------------------------------------------------

# median of |x| for a normal x of unit sigma
MEDIAN_NORMAL = 0.6745


def common_mode_gain(ratio_minus, ratio_plus):
    """dOUT/dVcm of an ideal op-amp in the network, (R4/R3 - R2/R1)/(1 + R4/R3).

    ratio_minus is R2/R1 and ratio_plus is R4/R3.
    """
    return (ratio_plus - ratio_minus) / (1 + ratio_plus)


def ratio_error(ratio_minus, ratio_plus):
    """delta = (R2/R1)/(R4/R3) - 1."""
    return ratio_minus / ratio_plus - 1


def channel_cmrr_db(delta, gain=20.0):
    """Channel CMRR from the ratio error alone, 20 log10((1 + G)/|delta|).

    With R2/R1 = R4/R3 (1 + delta) the common-mode gain is -G delta/(1 + G)
    to first order, and it is referred to the input through the signal gain G.
    """
    if delta == 0:
        raise ModelError("a ratio error of 0 gives no finite CMRR")
    return 20 * math.log10((1 + gain) / abs(delta))


def channel_cmrr_at_sigma(sigma_delta, sigmas, gain=20.0):
    """Channel CMRR of the part whose |delta| is this many sigmas."""
    return channel_cmrr_db(sigmas * sigma_delta, gain)


# ------------------------------------------------------------------------------
# Settling after the enable edge
# ------------------------------------------------------------------------------

def settling_time(t_start, step, slew_rate, bandwidth, band):
    """t_start, then slewing and linear settling of the closed loop into the band.

    The loop's linear response moves OUT at |error| 2 pi f3dB, so it slews
    only while that would exceed the slew rate, down to the knee
    slew/(2 pi f3dB), and settles linearly from there, ln(|error|/band)
    time constants. band is the half-width of the settling window (1% of
    OUT's final value), so an error already inside it needs no linear
    settling.
    """
    if slew_rate <= 0 or bandwidth <= 0 or band <= 0:
        raise ModelError("slew rate, bandwidth and band must be positive")
    omega = 2 * math.pi * bandwidth
    knee = slew_rate / omega
    error = abs(step)
    slewing = (error - knee) / slew_rate if error > knee else 0.0
    error = min(error, knee)
    linear = math.log(error / band) / omega if error > band else 0.0
    return t_start + slewing + linear


def enable_settling(t_start, out_start, out_final, push, pull, cc, bandwidth):
    """Settling after the EN edge, from OUT at its release to 1% of its final value."""
    step = out_final - out_start
    slew = slew_rate(step, push, pull, cc)
    return settling_time(t_start, step, slew, bandwidth, SETTLE_BAND * abs(out_final))


def slew_rate(step, push, pull, cc):
    """Miller slew rate for a step at OUT: push current for a rise, pull current for a fall."""
    if cc <= 0:
        raise ModelError("the Miller capacitance must be positive")
    return (push if step > 0 else pull) / cc
