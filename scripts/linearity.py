"""Linearity of a few DC conversions"""

import math

FULL_SCALE_V = 2.4
CODES = 1024
LSB_V = FULL_SCALE_V / CODES
IDEAL_SLOPE = CODES / FULL_SCALE_V
MID_CODE = CODES / 2 - 0.5

# Gain error beyond which the codes are taken as not following the input
SLOPE_TOLERANCE_PCT = 10.0


class LinearityError(ValueError):
    """The codes cannot be judged against a line."""


def check_points(inputs, codes):
    if len(inputs) != len(codes):
        raise LinearityError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise LinearityError(f"a line needs at least 3 conversions, got {len(inputs)}")
    for value in (*inputs, *codes):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LinearityError(f"not a finite number: {value!r}")
    if len(set(inputs)) < 2:
        raise LinearityError("every input is the same, so no line can be fitted")
    for code in codes:
        if code < 0 or code > CODES - 1 or code != int(code):
            raise LinearityError(f"code {code} is not a 10-bit code")


def fit_line(inputs, codes):
    """Least-squares (slope, intercept) of codes against inputs."""
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    return slope, mean_y - slope * mean_x


def line_error(inputs, codes, line=None):
    """Largest distance in LSB of a code from the line (fitted through the codes unless given)."""
    slope, intercept = line or fit_line(inputs, codes)
    return max(abs(y - (slope * x + intercept)) for x, y in zip(inputs, codes))


def ideal_code(volts):
    """Code of an ideal 10-bit quantizer for a differential input."""
    return min(CODES - 1, max(0, math.floor((volts + FULL_SCALE_V / 2) / LSB_V)))


def quantization_floor(inputs, shift_lsb=0.0):
    """Line error that an ideal quantizer alone leaves on these inputs."""
    codes = [ideal_code(x + shift_lsb * LSB_V) for x in inputs]
    return line_error(inputs, codes)


def gain_error_pct(slope):
    return (slope / IDEAL_SLOPE - 1) * 100


def offset_lsb(slope, intercept):
    """Fitted code at zero input against the ideal transfer's midpoint."""
    return intercept - MID_CODE


def check_slope(slope):
    error = gain_error_pct(slope)
    if not abs(error) <= SLOPE_TOLERANCE_PCT:
        raise LinearityError(f"the fitted slope is {slope:.1f} codes/V, {error:+.1f}% from {IDEAL_SLOPE:.1f}, "
                             "so the codes do not follow the input")


def summary(inputs, codes):
    """Figures of one set of DC conversions. A slope far from ideal is an error."""
    check_points(inputs, codes)
    slope, intercept = fit_line(inputs, codes)
    check_slope(slope)
    return {
        "line_error_lsb": line_error(inputs, codes, (slope, intercept)),
        "floor_lsb": quantization_floor(inputs),
        "offset_lsb": offset_lsb(slope, intercept),
        "gain_error_pct": gain_error_pct(slope),
    }
