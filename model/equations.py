"""The ENSIGN-DRIVE model: one function a quantity, each with its equation.

Units are SI throughout (V, A, F, s, Hz) unless a name says otherwise. The parameters
come from block simulations at the same corner (model/bench.py); nothing here simulates.
numpy only.
"""

import math

import numpy as np


class ModelError(Exception):
    """A parameter from which the model can't predict: missing, not finite, or out of its domain."""


def finite(name, value):
    """value as a float; a missing, non-numeric or non-finite one is an error naming it."""
    if value is None or isinstance(value, bool):
        raise ModelError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def positive(name, value):
    """value as a float that must be > 0."""
    number = finite(name, value)
    if number <= 0:
        raise ModelError(f"{name} must be positive, not {number:g}")
    return number


# ---- offset -------------------------------------------------------------------------

def pelgrom_sigma(coefficient, area_a, area_b):
    """Standard deviation of the difference of two devices' parameters (Pelgrom).

    sigma(delta) = A * sqrt(1/area_a + 1/area_b)

    with A the kit's per-device coefficient (V um for a threshold, 1 um for a resistor's
    relative value) and the areas in um2 (all fingers of each side together).
    """
    a = positive("mismatch coefficient", coefficient)
    return a * math.sqrt(1 / positive("area a", area_a) + 1 / positive("area b", area_b))


def offset_sigma(terms, gm_total):
    """Input-referred offset sigma from independent terms {name: (g, sigma)}.

    sigma_os = sqrt( sum_k (g_k * sigma_k)^2 ) / Gm_total

    g_k turns the term into a current at the summing nodes: for a pair's threshold difference
    Gm_pair; for a summing mirror's gm_mirror (one side, all units); for a degeneration
    resistor's relative difference Gm_pair * I_d * R; for the DAC's units sqrt(units) * gm_unit.
    """
    if not terms:
        raise ModelError("no offset terms")
    total = 0.0
    for name, (g, sigma) in terms.items():
        total += (finite(f"{name} transconductance", g) * finite(f"{name} sigma", sigma)) ** 2
    return math.sqrt(total) / positive("Gm_total", gm_total)


def trimmed_offset_sigma_at(terms_here, terms_trim, gm_total_here):
    """Sigma of the offset left at another input level after the trim at the trim level.

    The trim cancels each term's current at the trim level, g_k(trim) x_k, with a current that
    stays the same at every level, so at level v what is left is

        sigma_os(v) = sqrt( sum_k ((g_k(v) - g_k(trim)) * sigma_k)^2 ) / Gm_total(v)

    (the trim's quantisation aside). Both dicts name the same terms with the same sigma.
    """
    if set(terms_here) != set(terms_trim) or not terms_here:
        raise ModelError("the offset terms at the two levels differ")
    left = {}
    for name, (g, sigma) in terms_here.items():
        g_trim, sigma_trim = terms_trim[name]
        if finite(f"{name} sigma", sigma) != finite(f"{name} sigma at the trim level", sigma_trim):
            raise ModelError(f"{name}: the sigma differs between the two levels")
        left[name] = (finite(f"{name} transconductance", g) - finite(f"{name} at the trim level", g_trim), sigma)
    return offset_sigma(left, gm_total_here)


def trim_step(di_code, gm_total):
    """Offset change per code of the trim DAC: step = dI_code / Gm_total.

    dI_code is the change of the DAC's differential current into the summing nodes per
    code, Gm_total the transconductance of both input pairs at the trim level.
    """
    return positive("DAC current per code", di_code) / positive("Gm_total", gm_total)


def trimmed_offset_bound(step):
    """Largest offset left on the line after the trim: half a step, |V_os| <= step / 2."""
    return positive("trim step", step) / 2


def trimmed_offset_sigma(step):
    """Sigma of the trim's quantisation, uniform over one step: step / sqrt(12)."""
    return positive("trim step", step) / math.sqrt(12)


# ---- slew ---------------------------------------------------------------------------

def slew_rate(i_slew, c_miller, c_moving=0.0):
    """Slew rate: SR = I_slew / (C_c + C_moving) (V/s), elementwise on arrays.

    I_slew is the sum of the tail currents of the pairs on (fully steered: each whole tail
    reaches the summing nodes), C_c the two Miller capacitors together, and C_moving the
    capacitance of the nodes that follow OUT while it slews (a pair's tail node, its off
    device's gate), which takes its share of the tails.
    """
    i_slew = np.asarray(i_slew, dtype=float)
    c_moving = np.asarray(c_moving, dtype=float)
    if not (np.all(np.isfinite(i_slew)) and np.all(np.isfinite(c_moving))) or np.any(i_slew < 0) or np.any(c_moving < 0):
        raise ModelError("slew currents and moving capacitances must be finite and not negative")
    rate = i_slew / (positive("Miller capacitance", c_miller) + c_moving)
    return float(rate) if rate.ndim == 0 else rate


def node_capacitance(i_net, slope):
    """A node's capacitance from the net current into it while it moves: C = I_net / (dV/dt)."""
    return finite("net current", i_net) / positive("slope", abs(finite("slope", slope))) * math.copysign(1, slope)


def tail_node_kick(c_node, dv_node, c_miller):
    """Head start of the slew at an edge: dV = C_node * dV_node / C_c.

    The pair that the edge turns on moves its tail node by dV_node at once; that node's charge
    runs through the pair into the summing node and the Miller capacitors.
    """
    return positive("node capacitance", c_node) * abs(finite("node step", dv_node)) / positive("Miller capacitance", c_miller)


def crossing_level(levels, current, full):
    """The input level at which a pair's tail current falls through half of its full value.

    Levels and currents come from the block run in which the pair is fully steered and its
    on-side gate follows OUT; between two points the current is taken as linear.
    """
    levels = np.asarray(levels, dtype=float)
    current = np.asarray(current, dtype=float)
    half = positive("full tail current", full) / 2
    if levels.size < 2 or levels.shape != current.shape:
        raise ModelError("the tail-current table needs two points or more, levels and currents alike")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(current))):
        raise ModelError("the tail-current table has a value that is not finite")
    above = current >= half
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ModelError(f"the tail current crosses half its full value ({half:.4g} A) "
                         f"{changes.size} times over the levels, not once")
    k = changes[0]
    x0, x1, y0, y1 = levels[k], levels[k + 1], current[k], current[k + 1]
    return float(x0 + (half - y0) * (x1 - x0) / (y1 - y0))


# ---- small signal ---------------------------------------------------------------------

def unity_gain(freq, loop):
    """(f_c, phase margin in degrees) of a loop gain given as complex values against frequency.

    f_c is where |T| falls through 1, interpolated in log f and dB; PM = 180 + angle(T(f_c)),
    the phase unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or freq.shape != loop.shape:
        raise ModelError("the loop gain needs two points or more, frequencies and values alike")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))) or np.any(freq <= 0):
        raise ModelError("the loop gain has a frequency or value that is not finite and positive")
    mag = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if falls.size == 0:
        raise ModelError("the loop gain does not fall through 0 dB over the frequencies given")
    k = falls[0]
    lf = np.log10(freq)
    share = mag[k] / (mag[k] - mag[k + 1])
    f_c = 10 ** (lf[k] + share * (lf[k + 1] - lf[k]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_c = phase[k] + share * (phase[k + 1] - phase[k])
    return float(f_c), float(180 + phase_c)


def two_pole_loop(f_c, pm_deg):
    """(f_u, f_2) of the loop T(s) = w_u / s * 1 / (1 + s / w_2) with crossover f_c and margin PM.

    PM = 90 - atan(f_c / f_2)       ->  f_2 = f_c / tan(90 deg - PM)
    |T(f_c)| = 1                    ->  f_u = f_c * sqrt(1 + (f_c / f_2)^2)

    f_2 is the non-dominant pole that the phase margin implies; f_u the integrator's
    unity-gain frequency (the input stage's Gm over the Miller capacitance).
    """
    f_c = positive("crossover frequency", f_c)
    pm = finite("phase margin", pm_deg)
    if not 0 < pm < 90:
        raise ModelError(f"a two-pole loop has a phase margin between 0 and 90 degrees, not {pm:g}")
    f_2 = f_c / math.tan(math.radians(90 - pm))
    return f_c * math.sqrt(1 + (f_c / f_2) ** 2), f_2


def gm_from_unity_gain(f_u, c_miller):
    """Transconductance of the input stage from the loop: Gm = 2 pi f_u C_c."""
    return 2 * math.pi * positive("f_u", f_u) * positive("Miller capacitance", c_miller)


# ---- settling -----------------------------------------------------------------------

def follower_step(v_start, v_end, edge, f_u, f_2, slew, t_stop, dt, kick=0.0):
    """OUT of the follower for an input edge, slew-limited, then linear with two poles.

    The loop T(s) = w_u / s * 1 / (1 + s / w_2) in state form, with the integrator's rate
    clipped by the slew rate of the segment OUT is in:

        e      = v_in(t) - v_out
        dv1/dt = clip(w_u(v_out) * e, -SR(v_out), +SR(v_out))
        dv_out/dt = w_2(v_out) * (v1 - v_out)

    v_in ramps from v_start to v_end over `edge` seconds from t = 0. f_u, f_2 and slew are
    callables of the OUT level (Hz, Hz, V/s): the loop's figures at the level OUT is at. kick
    (V, toward v_end) starts the integrator ahead: a charge that the edge itself puts on the
    Miller capacitors, Q / C_c.
    Returns (t, v_out) sampled every dt (classic fourth-order Runge-Kutta); a step too long for
    the fastest rate (w_u dt or w_2 dt over 0.5) is an error, not a wrong answer.
    """
    edge, t_stop, dt = positive("edge", edge), positive("t_stop", t_stop), positive("time step", dt)
    steps = int(math.ceil(t_stop / dt))
    rise = v_end - v_start
    two_pi = 2 * math.pi

    def v_in(t):
        return v_start + rise * min(1.0, max(0.0, t / edge))

    def rates(t, v1, vo):
        w_u, w_2 = two_pi * f_u(vo), two_pi * f_2(vo)
        if max(w_u, w_2) * dt > 0.5:
            raise ModelError(f"time step {dt:g} s too long for f_u {w_u / two_pi:.4g} Hz, f_2 {w_2 / two_pi:.4g} Hz")
        limit = slew(vo)
        return min(limit, max(-limit, w_u * (v_in(t) - vo))), w_2 * (v1 - vo)

    t = np.empty(steps + 1)
    out = np.empty(steps + 1)
    vo = float(v_start)
    v1 = vo + math.copysign(finite("kick", kick), rise)
    t[0], out[0] = 0.0, vo
    for k in range(steps):
        now = k * dt
        a1, b1 = rates(now, v1, vo)
        a2, b2 = rates(now + dt / 2, v1 + a1 * dt / 2, vo + b1 * dt / 2)
        a3, b3 = rates(now + dt / 2, v1 + a2 * dt / 2, vo + b2 * dt / 2)
        a4, b4 = rates(now + dt, v1 + a3 * dt, vo + b3 * dt)
        v1 += dt * (a1 + 2 * a2 + 2 * a3 + a4) / 6
        vo += dt * (b1 + 2 * b2 + 2 * b3 + b4) / 6
        t[k + 1], out[k + 1] = now + dt, vo
    return t, out


def settling_time(t, v, final, band, t_ref):
    """Time from t_ref to the last instant |v - final| exceeds band (interpolated).

    0 when v never leaves the band after t_ref; an error when it is still outside the band
    at the last sample (the record is too short to say).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    band = positive("band", band)
    if t.size < 2 or t.shape != v.shape:
        raise ModelError("a settling record needs two samples or more, times and values alike")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelError("the settling record has a value that is not finite")
    keep = t >= t_ref
    t, error = t[keep], np.abs(v[keep] - finite("final value", final)) - band
    if t.size == 0:
        raise ModelError("the settling record ends before its reference instant")
    if error[-1] > 0:
        raise ModelError("the record ends outside the band: it is too short to give a settling time")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    share = error[k] / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]) - t_ref)


def worse_edge(rise, fall):
    """The settling row's figure: the worse (longer) of the two edges' settling times."""
    return max(finite("rising edge", rise), finite("falling edge", fall))


def relative_error_pct(model, reference):
    """100 |model - reference| / reference."""
    return 100 * abs(finite("model value", model) - positive("reference value", reference)) / reference


# ---- supply rejection -------------------------------------------------------------------

def supply_rejection_db(open_loop, supply_gain):
    """Rejection of a supply by the follower from open-loop gains: 20 log10 |1 + A| / |A_s|.

    A is the open-loop gain from INP to OUT (the follower's loop gain), A_s the open-loop gain
    from the supply to OUT, both with the loop broken at INN: closed, OUT / supply =
    A_s / (1 + A).
    """
    a = complex(open_loop)
    a_s = complex(supply_gain)
    if not (math.isfinite(abs(a)) and math.isfinite(abs(a_s))) or a_s == 0:
        raise ModelError(f"supply rejection needs finite gains and A_s != 0, not A = {a}, A_s = {a_s}")
    return 20 * math.log10(abs(1 + a) / abs(a_s))


def supply_rejection_miller_db(f_u, f):
    """First-order rejection at f where each summing node follows its rail (design review R5):

    OUT / supply = (s C_rail / Gm) = j f / (2 f_u)   ->   PSRR(f) = 20 log10(2 f_u / f)

    for two equal Miller capacitors, f_u the unity-gain frequency at the level.
    """
    return 20 * math.log10(2 * positive("f_u", f_u) / positive("frequency", f))


def value_at(freq, values, f):
    """The complex value at frequency f, interpolated (real and imaginary parts) in log f."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if not freq[0] <= f <= freq[-1]:
        raise ModelError(f"{f:g} Hz lies outside the table's {freq[0]:g} to {freq[-1]:g} Hz")
    lf = np.log10(freq)
    x = math.log10(f)
    return complex(np.interp(x, lf, values.real), np.interp(x, lf, values.imag))


# ---- noise --------------------------------------------------------------------------

def integrated_noise(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz)) over f_lo..f_hi: sqrt( integral S(f)^2 df ).

    Trapezoids in f over the table's points inside the band (the band's ends interpolated in
    log f). An estimate from a small-signal .noise analysis.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape:
        raise ModelError("a noise table needs two points or more, frequencies and densities alike")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ModelError("the noise table has a value that is not finite, or a negative density")
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise ModelError(f"the band {f_lo:g} to {f_hi:g} Hz lies outside the table's {freq[0]:g} to {freq[-1]:g} Hz")
    power = density ** 2
    inside = (freq > f_lo) & (freq < f_hi)
    ends = np.interp(np.log10([f_lo, f_hi]), np.log10(freq), power)
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    p = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))
