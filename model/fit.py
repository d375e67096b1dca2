"""Model parameters from the figures that the block decks print as 'name = value'."""
import math
import re
import sys

import numpy

CARRIER = 1e6
PERIOD = 1 / CARRIER
STEP_PERIODS = 20
STEP_FIRST_FIT = 2
PARAMETERS = ("cf", "rf", "eps_ca", "ka", "e0", "gl", "dcm", "f0", "qf", "vos", "vcm0", "vx")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class FitError(Exception):
    pass


def figures(text):
    """Every 'name = value' line of a log, the value kept as text; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def number(block, found, name):
    if name not in found:
        raise FitError(f"block {block}: figure {name} is missing")
    text = found[name]
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"block {block}: figure {name} is not a number ({text!r})")
    if not math.isfinite(value):
        raise FitError(f"block {block}: figure {name} is not finite ({text!r})")
    return value


def positive(block, name, value):
    if not value > 0:
        raise FitError(f"block {block}: {name} = {value:g} is not positive")
    return value


def feedback(found):
    cf = positive("feedback", "cf", number("feedback", found, "cf"))
    rf = positive("feedback", "rf", number("feedback", found, "rf"))
    return cf, rf


def loop_error(gain, cf, rf, frequency=CARRIER):
    """eps such that (1 - eps)/cf / sqrt(1 + 1/(w rf cf)^2) equals the simulated gain."""
    omega = 2 * math.pi * frequency
    return 1 - gain * cf * math.sqrt(1 + 1 / (omega * rf * cf) ** 2)


def charge_amplifier(found, cf, rf):
    gain = positive("chargeamp", "ca_gain", number("chargeamp", found, "ca_gain"))
    vx = positive("chargeamp", "vx", number("chargeamp", found, "vx"))
    eps = loop_error(gain, cf, rf)
    if not -0.1 < eps < 0.5:
        raise FitError(f"block chargeamp: loop error eps_ca = {eps:g} is out of range "
                       f"(gain {gain:g} per coulomb against 1/cf = {1 / cf:g})")
    return eps, vx


def square_law(low, high):
    """ka and e0 from two (vpk, Vo) pairs of Vo^2 = ka^2 vpk^2/2 + e0."""
    (peak_low, out_low), (peak_high, out_high) = low, high
    drive_low, drive_high = peak_low ** 2 / 2, peak_high ** 2 / 2
    if not drive_high > 1.5 * drive_low > 0:
        raise FitError(f"block detector_law: levels vpk = {peak_low:g} and {peak_high:g} V "
                       "are too close or not positive")
    slope = (out_high ** 2 - out_low ** 2) / (drive_high - drive_low)
    if not slope > 0:
        raise FitError(f"block detector_law: ka^2 = {slope:g} is not positive")
    offset = out_low ** 2 - slope * drive_low
    if abs(offset) > 0.5 * out_low ** 2:
        raise FitError(f"block detector_law: e0 = {offset:g} V^2 is more than half of "
                       f"Vo^2 = {out_low ** 2:g} V^2 at the lower level")
    return math.sqrt(slope), offset


def detector_law(found):
    pairs = []
    for level in ("low", "high"):
        peak = positive("detector_law", f"vpk_{level}", number("detector_law", found, f"vpk_{level}"))
        out = positive("detector_law", f"vo_{level}", number("detector_law", found, f"vo_{level}"))
        early = number("detector_law", found, f"vo_{level}_early")
        if abs(out - early) > 1e-3 * out:
            raise FitError(f"block detector_law: Vo at the {level} level is not settled "
                           f"({early:g} V, then {out:g} V)")
        pairs.append((peak, out))
    return square_law(*pairs)


def common_mode_offset(found):
    """cm - vcm at the 200 fF level: the mean of the two levels, whose amplitudes bracket it."""
    offsets = [number("detector_law", found, f"cm_offset_{level}") for level in ("low", "high")]
    for offset in offsets:
        if abs(offset) > 0.05:
            raise FitError(f"block detector_law: cm - vcm = {offset:g} V is out of range")
    return sum(offsets) / 2


def exponential_fit(times, values):
    """Least-squares F + A exp(-t/tau); returns tau and F."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    span = times[-1] - times[0]
    if len(times) < 4 or not span > 0:
        raise FitError("settling fit needs at least four increasing times")

    def residual(tau):
        basis = numpy.column_stack([numpy.ones_like(times), numpy.exp(-(times - times[0]) / tau)])
        solution, _, _, _ = numpy.linalg.lstsq(basis, values, rcond=None)
        return float(numpy.sum((basis @ solution - values) ** 2)), solution

    # coarse grid, then golden section about the best point
    grid = numpy.geomspace(span / 1000, span * 10, 241)
    errors = [residual(tau)[0] for tau in grid]
    best = int(numpy.argmin(errors))
    if best in (0, len(grid) - 1):
        raise FitError(f"settling fit found no time constant between {grid[0]:g} and {grid[-1]:g} s")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if residual(math.exp(first))[0] < residual(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    _, (final, _) = residual(tau)
    return tau, final


def detector_step(found):
    before = positive("detector_step", "before", number("detector_step", found, "before"))
    after = positive("detector_step", "after", number("detector_step", found, "after"))
    step = after - before
    if not 0.01 * before < step < 0.2 * before:
        raise FitError(f"block detector_step: step from {before:g} to {after:g} V "
                       "is not the small rise the deck applies")
    indices = range(STEP_FIRST_FIT, STEP_PERIODS + 1)
    means = [number("detector_step", found, f"period_{index}") for index in indices]
    try:
        tau, final = exponential_fit([index * PERIOD for index in indices], means)
    except FitError as error:
        raise FitError(f"block detector_step: {error}")
    if not tau > 0:
        raise FitError(f"block detector_step: tau = {tau:g} s is not positive")
    if abs(final - after) > 0.05 * step:
        raise FitError(f"block detector_step: fitted final level {final:g} V misses the "
                       f"settled level {after:g} V")
    return 1 / (2 * tau * (before + after) / 2), tau


def second_order(frequencies, responses):
    """f0 and Q of H0/(1 + s/(w0 Q) + s^2/w0^2) from complex responses."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    responses = numpy.asarray(responses, dtype=complex)
    inverse = 1 / responses

    # Re(1/H) = c - c f^2/f0^2 and Im(1/H) = c f/(f0 Q) with c = 1/H0, linear in c, c/f0^2
    # and c/(f0 Q); each row is weighted by |H|^2, so the residual is close to that of H itself
    # and the stop band does not outweigh the pass band
    weight = numpy.abs(responses) ** 2
    count = len(frequencies)
    design = numpy.zeros((2 * count, 3))
    target = numpy.zeros(2 * count)
    design[:count, 0] = weight
    design[:count, 1] = -frequencies ** 2 * weight
    design[count:, 2] = frequencies * weight
    target[:count] = inverse.real * weight
    target[count:] = inverse.imag * weight
    (scale, curvature, slope), _, _, _ = numpy.linalg.lstsq(design, target, rcond=None)
    if not (scale > 0 and curvature > 0 and slope > 0):
        raise FitError("block filter: the response is not a second-order low-pass "
                       f"(1/H0 = {scale:g}, f^2 term {curvature:g}, f term {slope:g})")
    f0 = math.sqrt(scale / curvature)
    return f0, scale / (slope * f0)


def filter_block(found):
    vos = number("filter", found, "vos")
    if abs(vos) > 0.1:
        raise FitError(f"block filter: offset vos = {vos:g} V is out of range")
    frequencies, responses = [], []
    index = 0
    while f"freq_{index}" in found:
        frequencies.append(positive("filter", f"freq_{index}", number("filter", found, f"freq_{index}")))
        responses.append(complex(number("filter", found, f"re_{index}"),
                                 number("filter", found, f"im_{index}")))
        index += 1
    if len(frequencies) < 4:
        raise FitError(f"block filter: {len(frequencies)} response points, at least 4 are needed")
    f0, quality = second_order(frequencies, responses)
    if not min(frequencies) < f0 < max(frequencies):
        raise FitError(f"block filter: f0 = {f0:g} Hz lies outside the swept "
                       f"{min(frequencies):g} to {max(frequencies):g} Hz")
    return f0, quality, vos


def bias(found):
    return positive("bias", "vgsq", number("bias", found, "vgsq"))


def parameters(logs):
    """Model parameters from the log text of each block, keyed by block name."""
    def block(name):
        if name not in logs:
            raise FitError(f"block {name}: no result")
        return figures(logs[name])

    cf, rf = feedback(block("feedback"))
    eps_ca, vx = charge_amplifier(block("chargeamp"), cf, rf)
    ka, e0 = detector_law(block("detector_law"))
    dcm = common_mode_offset(block("detector_law"))
    gl, _ = detector_step(block("detector_step"))
    f0, qf, vos = filter_block(block("filter"))
    vcm0 = bias(block("bias"))
    values = {"cf": cf, "rf": rf, "eps_ca": eps_ca, "ka": ka, "e0": e0, "gl": gl, "dcm": dcm,
              "f0": f0, "qf": qf, "vos": vos, "vcm0": vcm0, "vx": vx}
    return {name: values[name] for name in PARAMETERS}


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m model.fit BLOCK=LOG ...")
    logs = {}
    for argument in sys.argv[1:]:
        name, _, path = argument.partition("=")
        try:
            with open(path) as handle:
                logs[name] = handle.read()
        except OSError as error:
            print(f"error: block {name}: cannot read {path} ({error.strerror})", file=sys.stderr)
            sys.exit(2)
    try:
        values = parameters(logs)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
